Design review
=============

The plan of the OTA was read against the locked limits by three reviewers who had no part in it, each hunting one kind of failure (normal operation, limits and mode changes, the budgets). A second reading of the plan later added two cases. No limit, corner or check was eased by any fix.

A finding is closed only when the test or run in its last column exists and passes in CI. Where that column says "not built", the finding is still open, and the pending row ``hasmo:doc:design_review`` stays until every row names a test that exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - At -40 C a ``res_xhigh_po`` bias resistor sits 11 % above its 27 C value on top of its +15 % corner, and the MIM perimeter term puts Cc at 1.13 of typical. The tail current over Cc falls to 0.54 of typical, so a 50 V/us design slews 23 V/us to 27 V/us as the bench reads it.
     - high
     - Bias resistor and Rz in ``res_high_po`` (positive tc1). Passive spreads come from characterisation runs. Typical boosted slew of at least 55 V/us, folding sources at 1.3 times the tail, slew predicted as the bench reads it.
     - The passive characterisation (``build/devices/passives.csv``, ``tests/test_passives.py``, the table of Characterisation, section Passives) is built in CI. It shows that ngspice drops the temperature coefficient of the ``res_xhigh_po`` body, so the 11 % rise at -40 C of the failing case does not appear in simulation, and the fix stands on the ``res_high_po`` spread of 0.829 to 1.206 that the runs give. slew_rate at all 63 points after extraction and the slew row of ``hasmo predictions``: not built.
   * - 2
     - In a class-A first stage SR / (2 pi GBW) = 2 ID1 / gm1 at every corner, so 30 V/us at gm/ID = 15 forces a typical GBW above 70 MHz, a second pole above 300 MHz and about 1.4 mW.
     - high
     - Slew enhancement in the first stage, with the GBW set by the 10 MHz row (15 MHz typical).
     - phase_margin and the power stretch row on the schematic at all 63 points (power 487 uW to 1255 uW). slew_rate: not built.
   * - 3
     - A fault planted in the sizing input is sized away. Halving the Cc target makes the tool re-derive the tail, so GBW and SR stay and the phase margin moves by 3 deg.
     - high
     - Faults enter after sizing, in the routine that hands the sized devices to both the netlist and the layout writer.
     - the ``[[fault]]`` entries halved_miller_cap and mis_sized_tail of ``signoff/ota.toml``. Their patches change ``load_design``, which hands the sized design to ``hasmo netlist`` and ``hasmo layout``, and the sign-off sees phase_margin and gbw fail on the rebuilt schematics.
   * - 4
     - An uncascoded tail at about 0.14 V in weak inversion gives R_SS under 1 MOhm, and folding sources at twice the pair current give a mismatch near 5 % in the worst of 30 samples. CMRR and psrr_vss come to 63 dB to 72 dB.
     - high
     - Mismatch line in the sizing, pair body tied to its source in a p-well over deep n-well, channels to 3 um, folding sources at low gm/ID and large area, R_SS of at least 1.6 MOhm.
     - cmrr_mismatch, psrr_vdd_mismatch and psrr_vss_mismatch with 30 samples, and a sizing test of the mismatch line against a hand calculation: not built. The deep n-well pair is drawn (``ota_pair``) and passes DRC and LVS in CI, with the body of M1 and M2 on ``tail``.
   * - 5
     - With p2 taken as gm6 / (C2 + Cc), the C1 C2 / Cc term missed, a fastest GBW of 89 MHz and no phase left for the folding nodes or the mirror doublet, the phase margin comes to 42 deg to 55 deg at ff and ss_rclow.
     - medium
     - Full Miller expression for p2 with C1 from the tables, p2 at least 3 times the fastest GBW, a phase allowance for the other poles, Rz = (1 + (C1 + C2) / Cc) / gm6 in the bias resistor's type.
     - phase_margin on the schematic at all 63 points (least 57.47 deg) and the phase-margin row of ``hasmo predictions`` at the fastest point. After extraction: not built (see finding 26).
   * - 6
     - gm ro falls by 7 dB to 14 dB from 27 C to 125 C, so an 85 dB to 90 dB design gives psrr_vdd of 78 dB to 83 dB at ss, 125 C and 1.62 V. Saturation voltages at 125 C are 1.7 times those at -40 C, which a headroom check at -40 C alone misses.
     - high
     - Gain target of 86 dB at 125 C and 1.62 V (94 dB typical), headroom checked at all 63 points with the whole tail in one device.
     - the dc_gain stretch row on the schematic at all 63 points (least 105.2 dB at ss_rclow, 1.62 V, 125 C), the rejection check of ``hasmo size`` at all 63 points, and ``tests/test_sizing.py`` (M5 at ss, 125 C, 1.62 V just past and just inside the headroom rule). psrr_vdd and psrr_vss on the schematic at all 63 points (least 99.6 dB and 96.5 dB).
   * - 7
     - A start-up bench that compares the bias current with the final value of its own transient reads settle_us = 0 for a generator that never starts, and every other bench starts from an operating point that finds the running state.
     - high
     - Running-state reference from a ``.nodeset`` operating point, settle_us printed as the length of the transient when the current never enters the 5 % window, ramps of 1 us and 1 ms.
     - ``benches/startup.sp`` (settle_us at all 63 points on the schematic, at most 2.78 us) and the no_startup fault, which the sign-off catches. After extraction: not built.
   * - 8
     - A guard-ring check that starts from the rings it finds passes a cell whose generator dropped its ring, and never looks at devices in the top cell.
     - medium
     - The check starts from every MOS group of the cell, flattened, and fails where no closed ring of the right tap type encloses it, where the ring is narrow or sparsely contacted, or where its metal does not reach the supply label.
     - ``tests/test_check_rings.py`` (dropped ring, gap, missing contacts, wrong supply, wrong tap type, missing and garbled GDS, limits of width and contact pitch) and ``make rings`` on every drawn cell in CI.
   * - 9
     - The distortion row named a follower while its bench is a gain -1 amplifier.
     - low
     - The locked row names the gain -1 amplifier, in which the input common mode stays at 0.9 V.
     - the locked limits file.

Second review
-------------

These cases were found by reading the plan. Neither could be simulated yet, because the amplifier, its slew boost and the sizing tool are not built. Each rule below is carried in the pending row of the part that must meet it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 28

   * - #
     - failing case
     - severity
     - rule
     - covered by
   * - 1
     - At the slow corner a 1 V step at gain -1 must rise from 10 % to 90 % in under 26.7 ns. The linear loop has a 29 ns time constant, so the boost must still drive Cc at full rate with about 55 mV across the input, which takes about 37 uA where gm1 alone gives 4.4 uA. The large-signal loop gain is then about 8 times the small-signal one, and in a follower the crossover moves from 11 MHz to near 90 MHz, beyond p2. The output can ring after a step while every binding row passes, because phase_margin is measured with the boost off, sr_vus stops at 90 % and settle_ns has no limit.
     - high
     - The slew bench also steps a unity-gain follower inside its input range (0.9 V to 1.4 V and back), and prints sr_vus = 0 at any point where either output overshoots by more than 10 % of the step or does not settle within 5 % and stay there until the next edge. The range and the overshoot limit come from findings 2 and 3 of the review of the first cells.
     - slew_rate at all 63 points: not built (pending row ``ota:spec:slew_rate``).
   * - 2
     - Sizing the mismatch line so that CMRR just reaches 80 dB at 2.3 sigma gives each sample a 97.9 % chance, so all 30 samples pass with a chance of 0.979^30, about 52 %. The seed is fixed, but ngspice deals the random values to devices in netlist order, so a harmless layout edit that reorders the extracted devices deals them anew, and a row that passed once can fail later.
     - high
     - The mismatch line is sized to hold at 3.5 sigma (99.95 % a sample, 98.6 % for all 30), and the phase-margin budget is closed with those device areas. Finding 1 of the review of the first cells shows that the planned topology cannot meet this line at any sigma, so the rule stands with that finding.
     - cmrr_mismatch, psrr_vdd_mismatch and psrr_vss_mismatch with 30 samples, and the sizing test of the mismatch line: not built (pending rows ``hasmo:size:ota`` and ``ota:spec:cmrr_mismatch``).

Review of the first cells
-------------------------

The drawn cells, the ring check and the two rules of the second review were given with the plan and the locked limits to a reviewer who had no part in them. Each case below was shown by a short ngspice run at one corner, by the kit's model files or by a copy of a built GDS. The deck behind the tail resistance of finding 1 is kept in ``doc/review/`` and gives the same figures when run again. The other ngspice runs and the GDS copies were scratch work and are not kept. The 30-sample figures of finding 1 in particular come from a scratch run whose deck, as it was left, draws no fixed seed and gave other figures when run again, so they stand as the reviewer's reading until the sizing test repeats them with a fixed seed. Findings 4 and 5 were fixed in the ring check. The others concern parts that are not built yet and stay open in the pending rows named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The mismatch line cannot reach 80 dB with the first-cut sizes at 2.3 sigma or at 3.5 sigma. A weak-inversion tail at 12.6 uA with 0.15 V to 0.3 V across it has an output resistance of 0.26 MOhm to 0.53 MOhm at L = 3 um (``tail_output_resistance.cir``, tt, 27 C), not the planned 1.6 MOhm. In 30 tt_mm samples of the first stage (first-cut pair and mirrors, ideal cascodes, scratch run) CMRR was 59.6 dB at worst and 71.6 dB at the median, and 7 samples reached 80 dB. The kit's mismatch is in the threshold alone (about 3.4 mV um for nfet_01v8, 5.9 mV um for pfet_01v8), and folding sources at 2.6 times the pair current scale their mismatch by 2.6 in the pair currents. Meeting the line needs 76 times the mirror and folding-source area at 2.3 sigma and 175 times at 3.5 sigma, which puts the mirror pole below the GBW.
     - high
     - Take R_SS from the tables at the tail's real drain voltage, and cut the scaling of the folding-source mismatch (less folding current, or a replica tail feeding the folding sources) before any area is added.
     - the sizing test of the mismatch line against a 30-sample run, then cmrr_mismatch, psrr_vdd_mismatch and psrr_vss_mismatch: not built (pending rows ``hasmo:size:ota`` and ``ota:spec:cmrr_mismatch``).
   * - 2
     - A follower stepped by 1 V about 0.9 V puts both inputs at 0.4 V, below the NMOS pair's lowest input common mode (0.77 V at tt and 27 C, 0.82 V at fs and -40 C). Each input device then carries 25 nA to 0.44 uA, the loop opens and sr_vus reads 0 at all 63 points for a healthy amplifier.
     - high
     - Step the follower inside its input range, from 0.9 V to 1.4 V and back.
     - slew_rate: not built (pending row ``ota:spec:slew_rate``).
   * - 3
     - "Within 5 % before the next edge" passes a ringing loop. A second-order response with a damping of 0.3 (about 33 deg of phase margin) at 20 MHz overshoots by 37 % and is inside 5 % after 81 ns.
     - medium
     - An overshoot limit of 10 % of the step on both benches.
     - slew_rate, and bench self-tests on loops with damping 0.3 (must read 0) and 0.7 (must pass): not built.
   * - 4
     - The ring check passed a group if any enclosing ring passed. A copy of ``ota_pair`` without its body ring, or without its deep n-well, still passed on the outer vss ring, as did ``ota_mirror_n`` without its ring inside a vss ring 20 um away.
     - medium
     - The innermost ring is the guard ring and alone is judged. A group over deep n-well needs its body ring, the n+ seal ring on vdd and the outer p+ ring on vss. Every point of the group must lie within 5 um of its guard ring.
     - ``tests/test_check_rings.py``: nested rings in both orders, the pair with its body ring, its seal ring or its deep n-well taken away, and the distance limit just past and just inside.
   * - 5
     - The pitch rule counted only the contacts from tap to li. A ring with one contact from li to metal 1 left of 128 passed, with its far side about 0.9 kOhm from vss through the li.
     - low
     - The same pitch limit holds for the contacts from li to metal 1.
     - ``tests/test_check_rings.py``: metal contacts at 1.01 um and 0.99 um, and a single one.
   * - 6
     - The first-cut pair runs near gm/ID = 19 rather than 15 (gm1 = 120 uS against 94 uS), which puts the fastest GBW near 25 MHz. Its mismatch gives 3.5 mV rms of offset, about 10.5 mV at three sigma against the 5 mV stretch limit. In this kit the fs corner raises the nfet threshold by 27 mV, so the pair's gate-source voltage at fs and -40 C is 11 mV above ss.
     - low
     - The sizing tool replaces the first-cut sizes. The slow and cold crossing uses fs for the NMOS input pair.
     - the offset stretch row and the crossings: not built (pending rows ``hasmo:stretch:offset`` and ``hasmo:crossings:ota``).

The reviewer found the deep n-well pair sound against every locked row. Magic extracts 19 fF from ``tail`` to ``vdd``, which is negligible at 1 Hz and draws about 34 nA during the 1 us supply ramp. The tail keeps 0.158 V at fs and -40 C with the whole tail in one device, against the 0.100 V the headroom check asks for. The full amplifier's phase margin, LVS of the altered GDS copies and the bias generator's share of psrr_vdd_mismatch were not checked.

Review of the cascoded tail
---------------------------

The plan moved to a cascoded tail after finding 1 of the review of the first cells, and the changed plan was given to one reviewer who had no part in it (the plan's own review, findings 10 to 14). The sizing tool now answers each finding as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 10
     - At sf, -40 C and 1.62 V a folding source near gm/ID = 6 leaves its PMOS cascode's gate under what a saturated device can make, with the cascode's body at vdd.
     - high
     - Each PMOS cascode sits in its own n-well tied to its source, and its gate line is part of the saturation check.
     - the saturation check of ``hasmo size`` at all 63 points and ``tests/test_sizing.py`` (M11 at sf, -40 C, 1.62 V just past and just inside its limit). The sized design keeps M9, M10, M11 and M12 saturated there, with the least margin of the stack 69 mV over the 21 points at 1.62 V.
   * - 11
     - The plan's ring rule put the pair's body at vss.
     - high
     - The body ring of ``ota_pair`` is on ``tail``.
     - ``tests/test_check_rings.py`` and the LVS of ``ota_pair``.
   * - 12
     - M5 leaves weak inversion at 125 C, so a floor of 4kT/q + 20 mV alone passes it unsaturated.
     - medium
     - Each device is judged against its own saturation voltage from the tables plus 20 mV, never less than 4kT/q + 20 mV.
     - the saturation check, ``tests/test_sizing.py`` (M5 at ss, 125 C, 1.62 V just past and just inside), and R_SS against an ngspice run of the tail stack in ``tests/test_sizing_routes.py``.
   * - 13
     - The mismatch line counted the threshold alone, from typed coefficients.
     - medium
     - sigma(dI/I) of device pairs comes from a fixed-seed Monte Carlo run against gm/ID and area.
     - ``build/devices/mismatch.csv`` and ``tests/test_mismatch.py`` (a separate 100-pair run within 15 %). In this install the kit's mismatch does act on the threshold alone, with ``deltox`` commented out and no term on voff or nfactor, so the table and a threshold-only estimate agree within 13 %.
   * - 14
     - Loading one section of the ``libs.tech/ngspice`` library takes about 15 s, which breaks the characterisation budget.
     - low
     - Every deck loads ``libs.tech/combined`` and loops over temperatures inside the deck.
     - the run time in Characterisation. A ``.lib`` line of the combined library still made ngspice read every section of it, 3.2 s of a 5.6 s sweep deck, so each deck now carries the lines of its own section, and the characterisation takes 163 s pinned to two cores in CI (Sizing, section Run time).

Review of the sizing
--------------------

The sizing method, its budgets and the sized design were given with the plan and the locked limits to one reviewer who had no part in them. The reviewer simulated the sized design in ngspice from a netlist of their own, because the schematics of ``ota`` and ``cgm_bias`` are not written yet. The numbers are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - From a cold start the generator locks at a low current at 12 of the 63 points (tt, 1.62 V, -40 C: 0.30 uA against 4.23 uA predicted), because the start-up injector MSU3 ran from ``vbp`` to ``vbn``, and at low supply and cold ``vbp`` lies below ``vbn`` in the running state. The injector then tied the two lines together. The tool judged only the injector's current in the running state.
     - high
     - MSU3 pulls ``vbp`` towards ``vss`` and cannot conduct from ``vbn``, and MSU2 is four times wider. The sizing walks the generator loop from the lowest ``vbn`` of the tables to past its running state at all 63 points and refuses a second stable state or a climb slower than the startup row's 10 us.
     - the start-up walk of ``hasmo size`` and ``tests/test_startup.py`` (the core without start-up and a pull-up too weak are refused). ``python3 -m hasmo.sizing.startup`` runs the whole ``ota`` as a follower in ngspice from 0 V with 1 us and 1 ms supply ramps at all 63 points and judges each against the startup row (see Sizing, section Start-up). ``benches/startup.sp`` holds the schematic to the startup row at all 63 points, and the no_startup fault is caught. After extraction: not built (pending row ``ota:spec:startup``).
   * - 16
     - The start-up pull-up MSU1 (4 by 4 um, gate on vss) carries 19 uA to 31 uA, so at 1.98 V and -40 C ``su`` sits near 1.3 V and the old injector carried 72 nA (2 % of the bias) at ff_rchigh, where the tool reported 0.0175 nA. The tool's own ``su`` was 1.06 V to 1.19 V.
     - medium
     - MSU2 widened to 256 um, and MSU1 is a stack of 16 devices of 4 by 4 um in series, which carries about 0.6 uA to 1.9 uA.
     - the start-up check of ``hasmo size`` (injector current while running at every point) and the MSU1 current at the end of each ngspice transient of ``python3 -m hasmo.sizing.startup``.
   * - 17
     - GBW is predicted about 10 % high: 10.95 MHz against 9.80 MHz at ff_rchigh, 1.62 V, 125 C, and 15.11 MHz against 13.53 MHz at tt. The generator runs 7 % low in ngspice with the same RB, and gm1 / (2 pi Cc) leaves out the poles near the crossover.
     - high
     - GBW is the 0 dB crossing of a nodal solve of the whole netlist, with the full charge matrix of every device. The generator's error came from straight interpolation of the exponential current of MN2 across VSB; the tables are now interpolated on the logarithm, and the model's current is within 0.1 % of ngspice at tt. Cc is trimmed until the GBW at its slowest point is at least 11 MHz.
     - ``tests/test_nodal.py`` (open loop of the written netlist in ngspice at tt, GBW within 3 %, PM within 1.5 deg) and ``tests/test_sizing_routes.py``. gbw at 63 points on the schematic and ``hasmo predictions``: not built (pending rows ``ota:spec:gbw`` and ``hasmo:predict:ota``).
   * - 18
     - psrr_vdd and psrr_vss under mismatch are neither predicted nor checked. With offsets emulating 3.5 sigma of the tool's own sigma values, psrr_vss reads 71.3 dB to 74.4 dB and psrr_vdd 74.1 dB to 76.9 dB at tt. The mirror M15, M16 (4 by 2 um at gm/ID 10.5) is the largest part of epsilon.
     - high
     - The sizing predicts the mismatch line of each rejection row from the nodal solve and refuses a line under its row (see finding 22 for how the offsets enter). The mirror M15, M16 runs at gm/ID 8 on L = 4 um.
     - the mismatch lines of ``hasmo size`` and ``tests/test_nodal.py`` (the slopes of the common-mode and vss gains with an offset on M16 against ngspice). psrr_vdd_mismatch and psrr_vss_mismatch with 30 samples: not built (pending rows ``ota:spec:psrr_vdd_mismatch`` and ``ota:spec:psrr_vss_mismatch``).
   * - 19
     - The rejection predictions run 13 dB to 26 dB high: at ss_rclow, 1.62 V, 125 C psrr_vdd reads 81.5 dB against 105.5 dB predicted and psrr_vss 81.4 dB against 105.3 dB, 1.4 dB from the limit with no mismatch. The first-stage supply paths are not in the model.
     - medium
     - A small-signal nodal solve of the whole netlist with the table values gives every rejection figure.
     - ``tests/test_nodal.py`` (cmrr, psrr_vdd and psrr_vss of the written netlist in ngspice at tt within 3 dB). cmrr, psrr_vdd and psrr_vss at 63 points and the rejection rows of ``hasmo predictions``: not built.

The reviewer found sound, where the generator runs: the headroom with the whole tail in one input device (least M5 margin 8.9 mV in ngspice against 12.6 mV reported), the phase margin (70.6 deg against 69.5 deg predicted at its worst point, within 1 deg to 2 deg elsewhere), Rz giving a left-half-plane zero, the dc gain within 0.5 dB, the boost off at tt, and the mismatch table's pair convention. The reviewer did not check the slew and the boost in transient, the boost's margin under mismatch, a Monte Carlo run of the kit, parasitics or the output swing.

Review of the nodal sizing
--------------------------

The nodal solve, the geometric table interpolation, the mismatch lines, the stacked start-up pull-up and the start-up walk were given with the plan and the locked limits to one reviewer who had no part in them. The reviewer ran the written netlist of the sized design in ngspice at all 63 points (open loop through 1 GH, rejection at 1 Hz), a 30-sample ``tt_mm`` run with seeds 1 to 30 at tt, 1.8 V, 27 C, and offsets of 1 % on each matched device. Those decks were scratch work and are not kept. The figures in the table are from the design of that review, sized before the fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - psrr_vss under mismatch fails in 5 of 30 ``tt_mm`` samples (worst 77.9 dB, median 86.1 dB), while the tool let only the CMRR line refuse. psrr_vdd passed by 0.6 dB (worst 80.6 dB) and cmrr reached 87.0 dB at worst.
     - high
     - Every mismatch line refuses a design under its row, and the mirror M15, M16 moved to gm/ID 8 on L = 4 um.
     - the mismatch lines of ``hasmo size`` and the 30-sample rows on the schematic (``benches/rejection.sp``). psrr_vss_mismatch is still missed there, 79.67 dB in sample 4 (pending row ``ota:spec:psrr_vss_mismatch/schematic``).
   * - 21
     - At ss_rclow, 1.62 V, 125 C psrr_vss reads 79.89 dB and psrr_vdd 80.00 dB with no mismatch, against 80 dB, where 80.64 dB and 81.27 dB were predicted. No check compared the predicted rejection rows with their limits.
     - high
     - The sizing refuses a cmrr, psrr_vdd or psrr_vss prediction under its row plus ``rejection_margin_db`` (1 dB) at any of the 63 points. M6 moved to L = 1 um, which raises the second stage's gain and its rejection of both supplies.
     - the rejection check of ``hasmo size``, ``tests/test_nodal.py``, and cmrr, psrr_vdd and psrr_vss on the schematic at all 63 points (least psrr_vss 96.5 dB at ss_rclow, 1.62 V, 125 C). After extraction: not built.
   * - 22
     - The mismatch lines scaled gm, gds and the capacitances of one device of a pair while holding the operating point, whereas a real offset moves the DC currents and the follower's loop rebalances the pair. Per unit dI/I, the common-mode gain of an offset on M10 reads 674 in ngspice against 0.9 from the tool, and 476 against 139 on M16. The CMRR line was 9 dB optimistic and the supply lines 4 dB to 7 dB pessimistic.
     - high
     - Each device of the pairs gets a current offset of plus and minus 1 %, the follower's pair split is solved again, and the slope of each gain is taken across the two.
     - ``tests/test_nodal.py`` (slopes of the common-mode and vss gains with an offset on M16, nodal against ngspice within 30 %).
   * - 23
     - The CMRR prediction ran 12 dB to 49 dB high at all 63 points (tt: 120.0 dB in ngspice against 140.9 dB). The model forced fa = fb and equal pair currents, while ``x`` and ``o1`` differ, so M13 and M14 and the folding nodes sit a little apart.
     - medium
     - The operating point puts each cascode at its own drain voltage and solves the share of the tail that M1 takes so that M16 carries M12's current, as the follower's loop does.
     - ``tests/test_nodal.py`` (cmrr of the written netlist in ngspice at tt within 3 dB). The 63-point comparison is ``hasmo predictions``: not built.
   * - 24
     - psrr_vdd ran up to 6.4 dB high at the cold points (sf, 1.98 V, -40 C: 104.8 dB in ngspice against 111.2 dB) and psrr_vss up to 4.6 dB high, always optimistic.
     - medium
     - As finding 23.
     - as finding 23.
   * - 25
     - The start-up checks were looser than the startup row. The walk allowed a 100 us climb against the row's 10 us, the transient measured settling from the start of the ramp and never applied 10 us, and it held cgm_bias without the OTA's gate load.
     - low
     - The walk reads its limit from the startup row. The transient runs the whole ``ota`` as a follower and measures from the end of the ramp against the row.
     - ``tests/test_startup.py`` (settling just inside and past the row's limit after either ramp, a walk limit just inside and past the design's climb, a limits file without the row) and ``python3 -m hasmo.sizing.startup``.

The reviewer found sound: GBW within 2.1 % of the predictions at all 63 points, phase margin within 0.17 deg (least 65.9 deg at ss_rclow, 1.62 V, 125 C), dc gain within 0.51 dB, every node of the tt operating point within 4 mV, the generator's current within 1.6 % of the model at all 63 points, and the quiescent saturation margins (least M5 at ss, 1.62 V, -40 C with 3.3 mV over its saturation voltage plus 20 mV). With every node at 0 V the whole amplifier started at all 63 points, 1.9 us to 2.9 us after the end of a 1 us ramp and before the end of a 1 ms ramp, and the walk found no second stable state. The reviewer did not check saturation with the whole tail in one input device, the slew rate, the output swing, the boost in transient, noise, distortion, Monte Carlo runs away from tt, start-up under mismatch or parasitics.

Review of the schematics
------------------------

The schematics ``cells/ota.spice`` and ``cells/cgm_bias.spice``, the open-loop and op benches and the predictions were given with the plan and the locked limits to one reviewer who had no part in them. The reviewer ran the benches through ``signoff sim`` at all 63 points, decks of their own in ngspice with the sign-off's start-up lines (``ngbehavior=hsa``), and the open-loop bench with the extracted netlists of the drawn matched cells in place of their schematics. Those decks were scratch work and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - With the extracted netlists of ``ota_pair``, ``ota_mirror_p``, ``ota_mirror_n`` and ``ota_cc`` in place of their schematics, the phase margin falls by 3.6 deg to 5.0 deg and GBW by 4.5 % to 6.2 % at all 63 points. At ss_rclow, 1.62 V, 125 C the open-loop bench reads 55.14 deg and a closed follower 54.57 deg, against 55 deg. The drawn ``ota_mirror_p`` costs 4.5 deg (its junctions and 374 fF of wiring on the folding nodes) and ``ota_pair`` 2.2 deg. The least GBW is 10.56 MHz at ff_rchigh, 1.62 V, 125 C.
     - high
     - The sizing must budget the drawn folding-node capacitance and keep at least 5 deg of phase margin over the row at ss_rclow, 125 C, before the top cell is routed. Not done yet. A scratch run of the nodal solve on the design of commit 0438422 (not kept) with 100 fF added from each of ``fa`` and ``fb`` to ground read the phase margin at ss_rclow, 1.62 V, 125 C 5.3 deg lower (57.65 deg to 52.37 deg) and with 190 fF 9.5 deg lower, so the pole of M11 and M12 on the folding nodes lies near the crossing and sets the margin. Two scratch sizings with that 100 fF in the solve (not kept) were refused at that point: a folding current of 2.0 times the tail gave 52.89 deg and put the psrr_vss mismatch line at 79.82 dB, and p2 at 3.6 times the fastest GBW (M6 at 420 uA) gave 52.49 deg, since Rz puts its zero on p2. The lever is the pole of the folding node, where M9's drain holds 61 fF, M2's 38 fF and M11 gives 114 uS at ss_rclow, 1.62 V, 125 C (tables), against the mismatch lines that shorter or narrower devices would lower. The budget also needs a comparison with the schematic that leaves it out.
     - not covered. The phase_margin and gbw rows after extraction stay open (pending rows ``ota:spec:phase_margin`` and ``ota:spec:gbw``).
   * - 27
     - The drawn cells' schematics carried no source and drain areas, so their devices had no junction capacitance in simulation, while the sizing counts them. The schematic read the phase margin 1.8 deg to 2.4 deg above the prediction (60.10 deg against 57.68 deg at ss_rclow, 1.62 V, 125 C).
     - medium
     - ``hasmo layout`` writes ad, as, pd and ps into the cells' schematics as the characterised tables count them.
     - ``tests/test_layout.py`` and ``hasmo predictions``.
   * - 28
     - The open-loop bench grounds ``inn`` through 1 F, so the gate of M2 does not load ``out``. A closed follower read as A = h / (1 - h) gives the phase margin 0.17 deg to 0.52 deg lower and GBW up to 0.39 % lower over the 63 points.
     - low
     - Known bias of the bench that the plan prescribes, inside the 5 deg tolerance of ``hasmo predictions``. Not changed.
     - not covered.
   * - 29
     - With the whole boost tail in MA1 (inp at 0.9 V, inn at 0.5 V) at ss_rclow, 125 C, MAT has 0.170 V across it against a saturation voltage of 0.156 V to 0.158 V, 6.6 mV to 7.0 mV short of the rule. The saturation check does not steer the boost.
     - low
     - MAT is judged in the steered states of the saturation check, with the whole boost tail in MA1 or MA2 and that device's gate at 0.9 V, and the sizing widens MA1 and MA2 a finger at a time until MAT keeps its margin at every point. The model read MAT 5.0 mV short at ss_rclow, 1.98 V, 125 C with the pair of 4 um.
     - ``tests/test_sizing.py`` (the pair of 4 um refused for MAT with the tail steered at ss_rclow, 1.62 V, 125 C; the sized pair passes).

The reviewer found sound: start-up from 0 V at all 63 points with 1 us, 1 ms and (at the cold low-supply and hot points) 100 ms ramps, the final state within 0.01 % of the operating point, ``su`` at 0.1 mV to 0.6 mV while running; the cascode gate voltages (vbnt 0.737 V to 0.825 V, vbnm 0.929 V to 1.205 V, vbpc 0.198 V to 0.747 V) and the quiescent and steered saturation margins of the main stack (least M5 with 3.0 mV under full steer); the boost off at rest at every point; the open-loop bench's operating point equal to the follower's, and a 1 TOhm and 1 F break giving the same GBW and phase margin; the op bench's power (767 uW at tt against 769 uW predicted) and offset (at most 4.32 mV at three sigma of 30 samples at any corner); and every device of the schematics equal to ``ota.json``. The reviewer did not check start-up under mismatch or with parasitics, slew, swing, rejection, noise, distortion, the effect of mismatch on the phase margin, or the routing of the top cell.

Found by the benches
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 30
     - ``benches/slew.sp`` on the schematic reads sr_vus of 4.76 V/us at ff_rchigh, 1.62 V, -40 C and 6.3 V/us to 7.9 V/us at tt from -40 C to 27 C, against the 30 V/us row and a prediction of 33.6 V/us to 80 V/us. At 125 C the gain -1 output overshoots by 20 % to 41 % of its step on the rising edge, so the bench reads 0 there. Halving or quartering the feedback resistors leaves the overshoot, so the network is not its cause. In the waveforms at tt the boost's mirror input ``a1`` moves by only 0.45 V in 50 ns and ``nd`` stays near 0.05 V, so the boost adds little within the edge, and the follower's falling edge is the slowest.
     - high
     - The cause is traced (see Sizing, section Slew attempts): the mirror ratio of 50 to 51 puts about 0.32 pF on each of the boost's diode nodes (the tables at tt, most of it the gate of MO1 or MO2), which the boost's excess current of 1.8 uA pulls down in 60 ns to 610 ns over the 63 points. The sizing now counts that turn-on delay, and the schematic reads 11.3 % and 12.1 % under its slew prediction at tt and at ff, 1.98 V, 27 C. Three resized boosts, run by ``python3 -m hasmo.sizing.boost_study``, either stayed under 11 V/us at ss, 1.62 V, -40 C or overshot by 11 % to 36 % at 125 C, because the boost follows the bias current (0.70 to 1.51 of typical) and the output coasts for about 1 / (2 pi p2) after the boost lets go. The row needs a change of the architecture (a class-AB output stage or a boost whose current does not follow the bias current). Not done yet.
     - ``benches/slew.sp`` at all 63 points, ``tests/test_bench_slew.py`` (the reading on loops of damping 0.7 and 0.3), ``tests/test_swing_slew.py`` (the reading of a boosted edge against 0.8 V over 24 ns, worked out from its two slopes) and the slew rows of ``hasmo predictions``. The row stays open (pending rows ``ota:spec:slew_rate/schematic`` and ``hasmo:predict:ota:slew_rate``).
   * - 31
     - The gain -1 amplifier of ``benches/slew.sp`` and ``benches/distortion.sp`` had 50 kOhm resistors. With about 0.25 pF on ``inn`` (the gates of M2 and MA2 at tt) the network's pole sat near 26 MHz, within three times the gain -1 loop's crossing (half the GBW, up to 10 MHz), and cost it up to 20 deg of phase. With the fast boosts of the boost study the gain -1 edge overshot 7 to 11 points of its step more at 50 kOhm than at 10 kOhm; with the sized boost the difference was under 2 points.
     - medium
     - Both benches now use 10 kOhm, which puts the pole near 130 MHz and loads ``out`` with 20 kOhm, 50 uA while the output sits 1 V from the input (15 % of the 330 uA in M6 and M7).
     - ``python3 -m hasmo.sizing.boost_study --resistor 50k`` against ``--resistor 10k``, which is not run in CI. Not covered by a test.

Review of the predictions and the swing and slew models
-------------------------------------------------------

The predictions of nine figures, the listed misses of ``signoff/pending``, the swing and slew models of the sizing, the steered boost tail and the 10 kOhm networks of the slew and distortion benches were given with the plan and the locked limits to one reviewer who had no part in them. The reviewer ran ``signoff sim`` at tt, scripts of their own against the model, ``predict.judge`` and the stored runs of commit 0438422. Those scripts were scratch work and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 32
     - A pending row ``hasmo:predict:ota:FIGURE`` exempted its figure at all three points. With psrr_vdd set 30 dB under its prediction at tt and sr_vus at 2 V/us at tt and at ff, 1.98 V, 27 C, ``predict.judge`` printed listed misses and no failure, since the one real miss at another point kept each row alive.
     - medium
     - A row names its figure and point (``hasmo:predict:ota:FIGURE/CORNER_VDD_TEMP``). A miss at any point it does not name fails, and so does a row whose point is within tolerance or is not one of the three judged.
     - ``tests/test_predict.py`` (a listed miss at one point leaves the others judged; a listed point within tolerance and one that is not judged fail).
   * - 33
     - The slew bench's comment and finding 31 put the load of the 10 kOhm network at 25 uA. A measure of ``i(vin)`` at tt reads 50 uA while the output sits at 1.4 V and the input at 0.4 V.
     - low
     - Both now say 50 uA, 15 % of the 330 uA of M6 and M7. The slew model leaves the network's current out of the rising edge's limit I7 / (CL + Cc), which stays near 80 V/us.
     - not covered.
   * - 34
     - Finding 30 put the slew prediction within 9 % of the schematic at tt and at ff, 1.98 V, 27 C, where ``hasmo predictions`` reads -11.3 % and -12.1 %, and the sizing document gave the spread over 42 points against the schematic in one sentence and against the prediction in another.
     - low
     - Both documents take the error against the prediction, as ``hasmo predictions`` does.
     - not covered.
   * - 35
     - At 45 of the 63 points the boost acts on neither gain -1 edge in the model, so the rising and falling readings tie and the model named the falling edge as the slowest by the order of its table. At tt the bench's slowest edge is the rising one (7.56 V/us against 8.06 V/us).
     - low
     - A tie names the rising edge, which also carries the network's current.
     - ``tests/test_swing_slew.py`` (the rising gain -1 edge named at tt, where the boost acts on neither).

The reviewer found sound: the edge directions of the slew model (a falling output through MO2, a rising one through MA1, MO1, MND and MNO and no faster than I7 / (CL + Cc)) against the netlist, the swing window ``2 |A - A0| / (A0 (A + 2))`` against the bench's reading, a gain that falls monotonically towards both rails at tt and at ss, 1.62 V, 125 C, the swing within -10.7 mV to +6.7 mV of the bench at all 63 points, the handling of signoff's exit codes and of ranges in bench output, the boost's excess current (1.78 uA), node capacitance (0.32 pF) and turn-on delays (60 ns to 614 ns) from the tables, and the figures of the sizing document that the stored runs hold. The reviewer did not check the boost study or its table, the overshoot at 50 kOhm against 10 kOhm, the widening of MA1 and MA2 against a simulation of MAT, or the distortion figure. In simulation at tt the diode node ``a1`` fell only to 1.03 V within the edge, against the 0.80 V at which the model turns the boost on, because the threshold source starts in triode; the turn-on delay is therefore an estimate that this review did not hold to a transient.

Review of the slew change
-------------------------

The 63-point schematic run showed that the slew reading is bounded by the closed loop's linear step as well as by the slewing current, and the plan was changed and given to one reviewer who had no part in it (the plan's own review, findings 15 to 18). The tool and the slew study answer each finding as the last column says.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - plan 15
     - More folding current raises the bandwidth but costs the rejection rows at nominal, not through the gain alone: a probe with three times the folding current missed psrr_vdd at 31 of 63 points (65.75 dB at ss_rclow, 125 C, 1.62 V).
     - high
     - Nominal rejection tracks the gain times I_pair / I_fold, and every route of the study must show nominal psrr_vdd and psrr_vss at ss_rclow, 125 C, 1.62 V.
     - the rejection rows of ``hasmo size`` at all 63 points with a 1 dB margin (a refusal), and the slew study (Sizing, section Slew study), which ran the best variant of each route in ngspice at ss_rclow, 1.62 V, 125 C and five more points. At a slowest GBW near 27 MHz psrr_vdd read 69.9 dB (rebalanced Miller) and 86.4 dB (cascode compensation) there, and the faster boost at the committed bandwidth 100.7 dB.
   * - plan 16
     - The first stage cannot give more than its folding current: past it the folding node collapses, so a boost into the tail alone is capped near the folding current.
     - high
     - The step model clips each side of the pair at the smaller of the tail and its folding source's current, and the boost's own current comes from the tables with its pair fully steered.
     - ``tests/test_slew_routes.py``: a DC run with ``o1`` held and 0.3 V across the inputs gives the class-A current within 2.6 %, the boost's within 7 %, and with the tail raised past the folding current ngspice reads 3.46 uA against the 8.61 uA folding current, under the model's cap.
   * - plan 17
     - The output's current budget left out the output node's own capacitance: M7's drain junction is about 1.6 fF per uA.
     - low
     - The output's slewing bound is I7 less the network's 50 uA over CL, Cc and the drain capacitance of M6 and M7 from the tables. The sizing's aim for M6 and M7 is still I7 / (CL + Cc), so that the committed design stays as it is until it is sized again.
     - ``tests/test_slew_routes.py``: the rising output with M6 off at ff_rchigh, -40 C, 1.62 V, 52.42 V/us against 52.29 V/us in ngspice, where the bound without the drain capacitance (58.64 V/us) misses the 5 % tolerance.
   * - plan 18
     - The open-loop bench read the phase margin at the first 0 dB crossing, so a loop whose gain comes back above 0 dB passed the row while its follower overshot by 34 %.
     - high
     - ``benches/openloop.sp`` reads the margin at the last falling crossing and prints 0 where the gain crosses 0 dB more than once; the nodal solve of the sizing reads 0 in the same case.
     - ``tests/test_bench_openloop.py`` (a loop with a gain bump reads 0, a plain two-pole loop its margin within 0.1 deg, a bump just under 0 dB its margin and one just over 0), ``tests/test_solvers.py`` (the crossing count of the nodal solve), and the committed design's gbw and phase_margin, equal at all 63 points with the old and the new bench.

Review of the slew study
------------------------

The slew study's chosen route, the faster boost injected at the folding nodes (``designs/routes/fast_boost.toml``, variant v1 of Sizing, section Slew study), was given with the plan, the locked limits and the study to one reviewer who had no part in it. The reviewer ran ``signoff sim`` with the study's configuration of that variant, and decks and scripts of their own that include its netlists, with ngspice started with the ``.spiceinit`` that ``signoff sim`` writes. Those decks and scripts were scratch work and are not kept. The figures below are from those runs and from the study's stored runs. Findings 5 and 6 are closed: psrr_vss_mismatch is met on the schematic since MN2 of the generator sits under a cascode (Sizing, section Mismatch lines against samples), and a run over some variants writes no table. The others are open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The route keeps the committed bandwidth, so its 10 mV step scaled to 1 V reads 15.25 V/us at ff_rchigh, 1.62 V, -40 C, 15.69 V/us at ff_rchigh, 1.62 V, 125 C and 16.35 V/us at ss, 1.62 V, 125 C. No boost can bring it to 30 V/us. The sizing has no check of the linear reading against the plan's 36 V/us, so none of the 323 refusals of the variant names it.
     - high
     - A refusal of a predicted linear reading under 36 V/us at any point, and the route at a slowest GBW of 26 MHz to 29 MHz with its phase margin and mismatch rows held (variants v2 to v4 of the study show what that costs today).
     - the small-step slew runs of the study at six points (Sizing, section Slew study). The refusal of the linear reading: not built.
   * - 2
     - The boost makes the rising edges ring. A follower's 0.5 V rising edge overshoots by 162.8 mV at tt, 1.8 V, 27 C, 130.0 mV at ss_rclow, 1.62 V, 125 C, 115.9 mV at ff_rchigh, 1.62 V, 125 C and 72.4 mV at fs, 1.62 V, -40 C, and by 1.5 mV, 8.7 mV, 0.1 mV and 1.0 mV with the gates of MO1 and MO2 tied to vdd. At tt the current that MO1 puts into ``fa`` passes M11 into the diode of M15: ``x`` rises from 0.803 V to 1.182 V, and when the output has already passed 1.4 V at 20 ns M16 still sinks 35.5 uA against 8.19 uA at rest. The output peaks at 1.563 V at 26 ns, when ``x`` has come back to 0.779 V. At 18 ns (about 42 mV across the inputs) MO1 still carries 16.7 uA of its 34.6 uA peak. The falling edges, through MO2 and M12 into ``o1`` with no mirror, overshoot by 0.4 mV at tt and 49.8 mV at ss_rclow, 1.62 V, 125 C.
     - high
     - Inject the rising side's boost where no node of large swing lies in its path (a sink at ``o1`` or at ``m2n``), or size M15 and M16 so that the steered current moves ``x`` by less than about 100 mV, and set the threshold so that the boost lets go by 100 mV across the inputs.
     - the slew bench at all 63 points on the split boost, which draws the rising side's boost from ``m2n`` (Sizing, section Slew attempts, attempts 8 to 10). No edge overshoots in the spec run at commit 0164b49. A boost that lets go by 100 mV across the inputs: not built (Review of the split boost, finding 2).
   * - 3
     - With the pair fully steered (0.5 V across the inputs, ``o1`` held at rest) the first stage gives 18.9 uA and 22.3 uA into ``o1`` at fs, 1.62 V, -40 C, 24.0 uA and 25.4 uA at sf, 22.2 uA and 24.3 uA at tt and 16.5 uA and 18.5 uA at ff_rchigh, all at 1.62 V and -40 C, against the plan's 75 V/us times Cc, 69 uA, and under the 27.6 uA that 30 V/us takes. At sf, -40 C, ``fa`` sits at 1.549 V, and M9, MO1, M15 and M16 are out of saturation one way and M10 and MO2 the other. The steered current spans 16.5 uA to 62.5 uA (ss_rclow, 1.98 V, 125 C), 3.8 to 1 against the plan's 1.5 to 1, because the boost follows the bias current. The sizing's refusals for this variant fall at every supply (105 at 1.62 V, 110 at 1.8 V, 108 at 1.98 V).
     - high
     - The path from ``fa`` through M11 and M15 sized for the steered current, and a boost current that does not follow the bias current.
     - the steered saturation check of ``hasmo size`` (which refuses the variant). A DC run with the pair steered at sf and fs, -40 C, 1.62 V against the model: not built.
   * - 4
     - The step model takes the boost as ideal and without memory, so it predicts 19.82 V/us at tt, 26.41 V/us at ss_rclow, 1.62 V, -40 C, 14.06 V/us at ff_rchigh, 1.62 V, 125 C, 13.73 V/us at ss, 1.62 V, 125 C and 13.48 V/us at fs, 1.62 V, -40 C where the bench reads 0 (overshoots of 32.6 % at tt and 14.5 % at fs). Its first stage's slewing current is 40.9 uA at tt against 32.9 uA simulated and 30.8 uA at sf, 1.62 V, -40 C against 24.0 uA, because it holds ``fa`` and ``fb`` at rest. Its turn-on estimate of 27 ns at fs, 1.62 V, -40 C misses the lag at ``x``: MO1 gives 10.1 uA at 2 ns and 19.9 uA at 6 ns, but M16 passes 8.8 uA, 20.9 uA and 29.0 uA into ``o1`` at 2 ns, 6 ns and 16 ns. No sizing input sets ``turn_on_ns``, so the turn-on check judges nothing.
     - medium
     - The node ``x`` and the folding nodes' headroom in the step model, and ``turn_on_ns = 3`` in the route's sizing input.
     - ``hasmo predictions`` with its slew tolerance at the study's points and at sf and fs, -40 C: not built.
   * - 5
     - psrr_vss_mismatch, 79.22 dB in sample 4 of 30 at tt, is not the boost's. MO1 and MO2 carry at most 1.8e-14 A at rest in any sample, and cmrr, psrr_vdd and psrr_vss are the same in every sample with the gates of MO1 and MO2 tied to vdd.
     - medium
     - The core's mismatch: a larger pair current with a larger Cc, which lowers I_fold / I_pair, or more area in the mirror.
     - the study's 30-sample rejection run at tt, the sizing's mismatch lines mended against samples (Sizing, section Mismatch lines), and the boost at rest in the samples as a test (``python3 -m hasmo boost-rest``, ``tests/test_boost_rest.py``). The row is met since MN2 of the generator sits under a cascode: 85.70 dB in sample 21 of 30, and no sample under 80 dB in the 100 of seed 20261226 (Sizing, section Mismatch lines against samples).
   * - 6
     - A study run over some variants of a route (``--variants``) wrote a table that named the best of those few, and one table handed to this review named v4 (predicted PM 34.0 deg) as the best variant, not simulated, while the figures of v1 were only in its folder.
     - medium
     - A run over some variants writes no table and simulates nothing. The table is written only by a run over every variant of the routes it runs.
     - ``tests/test_study.py`` (a run over one variant writes neither the table nor ``study.json`` and runs no simulation; a run over all of them names the best).
   * - 7
     - M7 carries 270.9 uA at tt against the plan's 510 uA, and the output's slewing bound is 32.4 V/us at ff_rchigh, 1.62 V, -40 C, above the row but well under the plan's 75 V/us.
     - low
     - M7 sized to the plan's budget row for the output edge, or a class-AB output.
     - the output bound in ``predictions.csv``. The aim of M7 at the plan's budget: not built.
   * - 8
     - ngspice run on a copy of the stored deck of sample 4, without the ``.spiceinit`` that ``signoff sim`` writes (``ngbehavior=hsa``), reads psrr_vss 97.87 dB; with it, the recorded 79.22 dB. A deck of the project that calls ngspice directly draws other samples than the sign-off's.
     - low
     - Every deck of the project that draws mismatch samples loads the same settings as the sign-off, and the characterisation's pair Monte Carlo is checked against it.
     - not built.

The reviewer found sound: the boost off at rest in all 30 samples at tt with no small-signal row moving with it, the boost's polarity on both sides (``inp`` above ``inn`` pulls ``o1`` down through ``fa`` and the mirror), the gate node ``a1`` moving within about 2 ns at tt, the large-signal loop settling within 8.7 mV of a 0.5 V step at every point run with the boost removed, and the linear slew reading of the tool within about 5 % of ngspice at tt and at ff_rchigh, 1.62 V, -40 C. The reviewer did not check the boost's current at rest under mismatch away from tt or at 125 C, start-up, swing, the open-loop bench beyond the stored runs, the other 57 of the 63 points, any layout, or any of the fixes proposed.

Review of the split boost
-------------------------

The split boost at commit 0164b49 (Sizing, section Slew attempts, attempt 10) was given with the plan, the locked limits, the slew study and the sign-off's spec run to one reviewer who had no part in it. The reviewer's decks and scripts were scratch work and are not kept, and the figures below are from those runs. Findings 1 and 7 are fixed, and the others are open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - ``make predictions`` failed on that commit. Four ``hasmo:predict:ota`` rows of the pending list were within tolerance and had to leave it: slew_rate at tt, 1.8 V, 27 C (11.988 against 11.672 V/us), at ss, 1.62 V, 125 C (10.844 against 11.538 V/us) and at ff, 1.98 V, 27 C (17.424 against 16.34 V/us), and psrr_vdd at ff, 1.98 V, 27 C (116.22 against 115.94 dB). The reasons of ``ota:spec:slew_rate/schematic`` and ``ota:spec:psrr_vss_mismatch/schematic`` described the earlier design.
     - medium
     - The four rows removed, and the two reasons rewritten from the spec run.
     - the CI stage of the predictions. Fixed.
   * - 2
     - The boost turns on with 40 mV to 90 mV across the inputs, under the plan's 100 mV. In a DC run with ``o1`` held the inp side gives 1.82 uA at +50 mV and 4.21 uA at +70 mV at ss_rclow, 1.98 V, 125 C, and 0.83 uA at +90 mV at fs, 1.62 V, -40 C. A 0.1 V follower step then overshoots by 15.8 % to 16.3 % at ss_rclow, 125 C (10.6 % to 10.9 % at ff, 125 C), and a 0.25 V step by 11.8 % at ss_rclow, 1.98 V, 125 C, against 6.7 % with the boost off and 8.1 % for a 10 mV step. The locked bench steps only 1 V and 0.5 V and reads no overshoot.
     - medium
     - A turn-on voltage of at least 100 mV at every point, by a higher threshold ratio or a threshold that does not scale with the PTAT tail, and a sizing check of it.
     - a 0.1 V follower edge judged by the 10 % rule: not built.
   * - 3
     - Finding 3 of the slew study's review is still open. With 0.5 V across the inputs and ``o1`` held at rest, the current into ``o1`` is 7.93 uA down and 7.65 uA up at ff_rchigh, 1.62 V, -40 C, 14.43 uA and 13.71 uA at tt, and 26.52 uA and 24.84 uA at ss_rclow, 1.98 V, 125 C. 30 V/us across Cc (0.9236 pF) takes 27.7 uA, and the plan asks for 69 uA with a spread of at most 1.5 to 1. The boost's own share spreads 5 to 1 (MNO 2.75 uA at fs, -40 C, 13.7 uA at ss_rclow, 1.98 V, 125 C).
     - high
     - A boost current that does not follow the bias current.
     - the slew row (pending). A refusal of a steered spread over 1.5: not built.
   * - 4
     - The sizing's steered saturation check does not see the sink path. The inp side's steered state names no boost output, since ``m2n`` is not a folding node, so M14, M16, MNO, MND, MO1, MA1 and MA2 are not judged steered. Steered at DC in ngspice, M16 at ss_rclow, 1.62 V, 125 C has a VDS of 0.4406 V against a vdsat of 0.4334 V, a 7 mV margin where the design asks for 20 mV, and MA1 at sf, 1.62 V, -40 C has 0.057 V against 0.068 V. On the bench's own edges at all 63 points M16's VDS sits under its vdsat for up to 41.25 ns on the gain -1 rising edge (ss, 1.62 V, 125 C). M14 never leaves saturation, and ``m2n`` falls no lower than 0.229 V.
     - low to medium
     - Judge these devices with ``m2n`` at its steered voltage, or give M16 a lower vdsat.
     - not built.
   * - 5
     - The turn-on estimate misses the measured turn-on on both sides, and nothing judges it. The sizing gives 18.33 ns on the inn side at fs, 1.62 V, -40 C. In the transient MO2 reaches 50 % of its 2.11 uA peak at 8.3 ns (follower falling edge), and MNO reaches 50 % at 14.6 ns and 90 % at 17.7 ns (gain -1 rising edge), so the inp side is the slower. ``designs/ota.toml`` sets no ``turn_on_ns``.
     - low
     - Count the threshold source's triode current at rest and the lag at the boost tail's node, and set ``turn_on_ns``.
     - not built.
   * - 6
     - The slew prediction is 8 % to 10 % optimistic at every -40 C point (6.572 against 5.974 V/us at ff_rchigh, 1.62 V, -40 C, 9.936 against 9.043 V/us at sf, 1.62 V, -40 C) and 9.2 % pessimistic at ss, 1.98 V, 125 C (11.175 against 12.199 V/us), because the step model's boost is ideal.
     - low
     - The boost's turn-on voltage and delay in the step model.
     - ``make predictions-all``, within its 20 % at every point.
   * - 7
     - ``doc/sizing.rst`` described the earlier design: the threshold of 0.75, the Miller description, 769 uW and 17.99 V/us at tt, and the plan's 450 uW budget, which the plan's Budgets table no longer gives (it gives about 750 uA, 1.4 mW at 1.8 V).
     - low
     - The sections rewritten for the split boost.
     - no check. Fixed in this revision.

The reviewer found these sound. ``hasmo boost-rest`` passes, with its largest ratio 2.57e-5 at fs, 1.98 V, 125 C and 2.98e-7 over the 30 samples, and the small-signal rows within 0.04 dB and 0.048 deg of those without the boost. In 30 samples each at sf and fs, 1.98 V, 125 C and at ff_rchigh, 1.62 V, 125 C the boost at rest stays at or under 4.6e-5 of the tail. On the bench's 1 V and 0.5 V edges at all 63 points no edge overshoots by more than 6.85 % (the follower's rising edge at ss_rclow, 1.98 V, 125 C), and steps of 1.4 V and 0.7 V at the 125 C points do not either. The tool's steered currents are within about 5 % of ngspice and its linear reading within 4.6 %, and every figure of the three-point predictions passes. The reviewer did not check the cause of the psrr_vss_mismatch miss, start-up, swing beyond the prediction comparison, noise, distortion, the planted faults, the unit tests, any layout or extracted netlist, or whether the proposed fixes work.

Review of the cascoded generator
--------------------------------

The cascode MN2C under ``vbp`` on MN2 of the beta multiplier, with its gate on ``vbnt``, is a change of the architecture. It was given at commit 14396d5 with the plan, the locked limits, the model and the sign-off's spec run on the schematic to one reviewer who had no part in it. The reviewer's decks and scripts were scratch work and are not kept. Finding 2 is answered in Sizing, section Mismatch lines against samples. The others are open.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A supply that rises to 1.62 V in 1 us, dips to 0.9 V at 20 us for 10 us and recovers in 1 us leaves the generator 20.13 us to come back within 5 % of its supply current at ss, 1.62 V, -40 C (16.47 us without the cascode), past the startup row's 10 us. A dip to 1.0 V there takes 9.13 us (8.11 us without), and one to 0.8 V at tt, 1.8 V, 27 C 10.53 us (9.07 us without); dips held for 200 us and dips to 0 V recover in 1.9 us to 4.8 us. Through the dip ``vbn`` stays at 0.48 V to 0.50 V, so MSU2 holds ``su`` at 0.40 V or less and the start-up stays off, while the core runs at about 0.03 uA and must pull ``vbp`` down from 0.685 V against the gate of M7 alone. MN2 sits in triode there (``n2d`` 0.041 V to 0.089 V). The start-up walk takes ``vbp`` as settling at once and counts the capacitance on ``vbn`` only, so it reads a climb of 4.05 us.
     - medium
     - Keep the start-up on until the core current nears its running value (MSU2 gated from a copy of the core current, or a weaker MSU2 so that ``su`` rises again at ``vbn`` near 0.5 V), and the capacitance on ``vbp`` in the walk's climb.
     - not built (a brown-out case in ``benches/startup.sp`` with dips to 0.8 V, 0.9 V and 1.0 V for 10 us, and a walk case from ``vbn`` = 0.5 V with ``vbp`` high).
   * - 2
     - Adding MN2C to ``cgm_bias`` moves the order of the random draws of every later device, so the 30 fixed samples before and after the change are other populations (cmrr_mismatch moves by -38.5 dB to +29.9 dB sample by sample, the offset from 4.24 mV to 3.38 mV at three sigma). With MN2C kept and its gate tied to vdd the same draws read psrr_vss_mismatch 79.07 dB and psrr_vdd_mismatch 79.85 dB in sample 21, and 85.70 dB and 87.44 dB with its gate on ``vbnt``.
     - low
     - Compare the cascode on the same draws.
     - Sizing, section Mismatch lines against samples, gives the same-draw comparison.
   * - 3
     - The tool puts the generator's remaining supply sensitivity at 0.99 %/V at tt, 27 C and 1.02 %/V at ss, -40 C (1.62 V to 1.98 V), where a DC sweep in ngspice reads 1.53 %/V and 1.74 %/V (7.79 %/V without the cascode at tt).
     - low
     - Check the output conductance of MP1 and of MN2C in the model.
     - not built (the tool's sensitivity against an ngspice sweep at tt).
   * - 4
     - The tool puts the generator's current 0.4 % to 3.2 % above ngspice: 3.504 uA against 3.396 uA at ff_rchigh, 1.62 V, -40 C, 4.100 uA against 4.003 uA at sf, 1.62 V, -40 C, 4.975 uA against 4.897 uA at tt, 1.8 V, 27 C, with ``n2d`` and ``vbnt`` within 1.1 mV.
     - low
     - None beyond noting the tolerance.
     - not built (the tool's generator current against ngspice within 5 % at these points).

The reviewer found sound: the startup bench at all 63 points with the 1 us and 1 ms ramps (worst 2.726 us at ss, 1.62 V, -40 C), 10 us and 100 us ramps at tt and at ss, fs and ff_rchigh, 1.62 V, -40 C (within 1.71 us), no stable state at zero current at the points and ramps run, since MSU3 pulls ``vbp`` down and MN2C's line rises with it; MN2 within its saturation voltage plus 20 mV at 1.62 V at -40 C and 125 C at all seven corners (least 10.4 mV beyond that at sf, 1.62 V, -40 C) and MN2C with 0.19 V or more of drain voltage; the supply sensitivity falling from 7.79 %/V to 1.53 %/V at tt in ngspice; 30 samples of another seed (424242) with psrr_vdd_mismatch at least 87.01 dB, psrr_vss_mismatch 85.48 dB and cmrr_mismatch 90.24 dB; and GBW, phase margin, dc gain, power and the nominal rejection rows within 0.5 MHz, 0.24 deg, 0.34 dB, 17 uW and a few tenths of a dB of the split boost before the cascode. The reviewer did not rerun the 100-sample draw of seed 20261226 or the boost at rest, and did not check brown-out at the other points or under mismatch, MN2's headroom under mismatch, the slew, swing and noise benches, or the sizing's width search.

Run time against the plan
-------------------------

The plan's table of CI time on two cores gave the measurements of one clean-clone run of commit 4f6ca3f, which its own time-out stopped in the sizing. The measurements of the run of commit cb13346 pinned to two cores stand in their place, and each stage now has a time-out of at least 1.5 times its wall time there (Sizing, section Run time).

.. list-table::
   :header-rows: 1

   * - stage
     - plan, 2 cores
     - measured, 2 cores
     - plan's budget
   * - characterisation
     - 477 s
     - 163 s
     - 6 min
   * - sizing with its checks at 63 points
     - over 10 min
     - 126 s
     - 5 min
   * - unit tests
     - 327 s on one core, not reached
     - 120 s on two workers
     - 4 min
   * - netlists, layout, ring check, predictions
     - not reached
     - 63 s
     - 4 min
   * - DRC, LVS and extraction of the cells
     - not reached
     - 15 s
     - 8 min
   * - benches at 63 points and 30 samples, schematic only
     - not reached
     - 946 s
     - 14 min, with the extracted netlist
   * - faults
     - not reached
     - 261 s
     - 4 min
   * - whole run
     - stopped at 1080 s
     - 28 min 1 s
     - 45 min

The benches on the schematic alone already take 15.8 min of the 14 min that the plan gives them with the extracted netlist, and the faults 4.4 min of 4 min. The post-layout runs of the top cell will roughly double the bench time, which would bring the two-core run near 45 min, so that stage needs its own measurement when the top cell is extracted.

