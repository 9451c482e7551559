Layout
======

Every cell is drawn by the package's own ``klayout.db`` code, and no kit cell or PCell is placed. Rule values and GDS layer numbers are read at run time from the kit under ``$PDK_ROOT`` (SkyWater SKY130 PDK design rules, section Periphery Rules). The same code writes each cell's GDS into ``build/gds`` and its schematic into ``build/cells``. The schematics are committed in ``cells/``, and the sign-off run holds them equal to a fresh build.

Device rows
-----------

A row is a line of gate fingers on shared diffusion. Each diffusion region carries a column of contacts, a local-interconnect strip and a metal 1 strip, which runs down to one horizontal metal 2 track for each diffusion net. The gates are joined in poly bars above the diffusion, one bar for each run of neighbouring fingers on the same net, and each bar is contacted along its length and tied through metal 1 to one metal 2 track for each gate net. A bar around a single finger shorter than a poly contact is widened, and the spacing to its neighbours grows with it. A dummy finger stands at each end of a row with all of its terminals on the row's source net, and signoff's LVS drops such shorted devices.

Units with an even finger count start and end on their source, so they share one piece of diffusion. Units with an odd count stand on separate diffusion, and the last one is turned round so that both row ends are sources.

Rows of a two-row cell are mirrored about the gap between them, and each net that has tracks in both rows is joined by a vertical metal 3 strap at the right. Ports are labelled on their metal 2 tracks, and supplies on their rings in metal 1.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - ports
     - placement
   * - ``ota_pair``
     - M1, M2 (nfet_01v8)
     - inp, inn, d1, d2, tail, vdd, vss
     - two rows, ABBA over BAAB, in a p-well over deep n-well. The body ring of the p-well is tied to ``tail``, an n-well ring tied to ``vdd`` seals the deep n-well, and a p+ ring tied to ``vss`` surrounds both.
   * - ``ota_mirror_n``
     - MA, MB (nfet_01v8), common gate ``g`` and source ``s``
     - da, db, g, s, vss
     - one row, ABAB, in a p+ ring tied to ``vss``
   * - ``ota_mirror_p``
     - MA, MB (pfet_01v8), common gate ``g`` and source ``s``
     - da, db, g, s, vdd
     - one row, ABAB, in an n+ ring tied to ``vdd`` inside the n-well
   * - ``ota_cc``
     - C1 (cap_mim_m3_1)
     - top, bot
     - capm on a metal 3 bottom plate with a connection tab on the left, via 3 array and a metal 4 top plate

The sizes come from the sized design, ``python3 -m hasmo layout --design build/design/ota.json``: ``ota_pair`` holds M1 and M2, ``ota_mirror_p`` M9 and M10, ``ota_mirror_n`` M15 and M16, and ``ota_cc`` is Cc. The pair is drawn with fingers of half the width of the sizing's 4 um fingers, because two rows of 4 um fingers put the middle of the array more than 5 um from its body ring. A mirror with an odd finger count is interleaved finger by finger. ``cells/ota.spice`` instantiates these cells, so the drawn cells and the sized design cannot differ. The first-cut sizes of ``tests/cases/first_cut_sizes.toml`` remain a test case of the generators. Each generator is also signed off at the second sizes of ``tests/cases/alt_sizes.toml`` (cells with the suffix ``_alt``), which include the shortest gate, odd finger counts on separate diffusion and a capacitor of 8 um by 30 um.

Guard-ring check
----------------

``python3 -m hasmo check-rings GDS [CELL]`` flattens the cell and starts from its devices. Every piece of diffusion that holds a gate is a MOS group, PMOS where it lies in n-well and NMOS elsewhere. The innermost closed tap ring of the right type around a group is its guard ring, and only that ring is judged, so a good ring further out never covers for a missing or poor one near the devices. The check fails where a cell holds no MOS group at all, since a wrong layer map would otherwise pass.

.. list-table::
   :header-rows: 1

   * - group
     - guard ring
   * - NMOS
     - p+ tap (tap and psdm), its metal tied to the label ``vss``
   * - PMOS
     - n+ tap (tap and nsdm) inside the n-well, its metal tied to the label ``vdd``
   * - NMOS over deep n-well
     - a p+ body ring inside the deep n-well, tied to any labelled net (``tail`` in ``ota_pair``), then a closed n+ ring in the n-well that seals the deep n-well, tied to ``vdd``, and a closed p+ ring around the deep n-well, tied to ``vss``

Every ring that is judged must meet these limits.

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - reason
   * - ring width
     - at least 0.29 um
     - one licon and 0.06 um of tap on each side
   * - licon and mcon pitch along the centre line, corners included
     - at most 1.0 um
     - every point of the ring lies within about 0.5 um of a contact up to metal 1
   * - distance from any point of the group's diffusion to its guard ring
     - at most 5.0 um
     - a third of the kit's 15 um latch-up distance from diffusion to tap

The supply names can be changed with ``--nmos-supply`` and ``--pmos-supply``. The check exits with 1 on a ring failure and with 2 where the GDS or the cell cannot be read.
