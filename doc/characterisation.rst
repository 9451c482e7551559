Characterisation
================

The sizing tool stands on tables of the kit's ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` and of its poly resistors and MIM capacitor, all simulated in batch ngspice with the kit's own models. ``python3 -m hasmo characterise`` (``make devices``) writes them to ``build/devices`` from source, and CI builds them on every run.

Transistor sweeps
-----------------

One deck is run for each device, channel length and process corner. It holds the lines of that corner's section of ``libs.tech/combined/sky130.lib.spice``, with every include made absolute, and steps through the three temperatures and the body voltages inside the deck, each step a nested DC sweep of VGS and VDS. A deck for a pMOS sweeps negative gate and drain voltages with the body above the source, and every table stores magnitudes.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - device
     - nfet_01v8, pfet_01v8
   * - L (um)
     - 0.15, 0.30, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0
   * - corner
     - tt, ss, ff, sf, fs
   * - temperature (C)
     - -40, 27, 125
   * - VSB (V)
     - 0 to 1.0 in steps of 0.2
   * - VDS (V)
     - 0 to 2.0 in steps of 0.025
   * - VGS (V)
     - 0 to 2.0 in steps of 0.025

The handout's three lengths (0.15, 0.30 and 0.75 um, which are Lmin, 2 Lmin and 5 Lmin) carry the extraction. The others serve the long devices of the amplifier and sit at the lower edge of a model bin of the kit (0.5, 1, 2 and 4 um). Interpolation between two lengths is poorest near Lmin, where the current changes fastest with L, and a value between 0.15 um and 0.5 um should be taken at a stored length.

Each table is one finger of W = 4 um, with drain and source areas and perimeters for 0.29 um of diffusion, as the kit's schematic symbols compute them. Every run folder gets the same ``.spiceinit`` as the sign-off's simulations (one thread, ``ngbehavior=hsa`` and ``ng_nomodcheck``). Under ``hsa`` the kit picks the model bin from the width of one finger, so the tables hold for devices drawn with 4 um fingers. A device with other fingers, or a single finger under 1 um, falls into another bin.

Each point of a table stores the following, in ``build/devices/tables/DEVICE_lL_CORNER.npz`` as arrays indexed by temperature, VSB, VDS and VGS.

.. list-table::
   :header-rows: 1

   * - name
     - content
   * - ``id``, ``gm``, ``gds``, ``gmb``
     - drain current and the three conductances
   * - ``vth``
     - the model's own threshold voltage
   * - ``cgg``
     - total gate capacitance, intrinsic plus the gate-source, gate-drain and gate-bulk overlaps
   * - ``cgs``, ``cgd``
     - gate-source and gate-drain capacitance, each with its overlap
   * - ``cdd``
     - total drain capacitance, intrinsic plus the gate-drain overlap and the drain junction

The model's ``cgd`` of the pfet at 0.15 um is partly negative in saturation, and ``cgs`` of both devices is negative at VDS = 0 and low VGS. Both are the kit's model values and are stored as they come.

Level-1 parameters
------------------

The parameters follow Integrated Circuits Design Lab II, Analog and Power Management, section Single-Ended OTA, Parameter Extraction, and the level-1 model of Allen and Holberg, CMOS Analog Circuit Design, chapter 3: ID = (uCox / 2) (W / L) (VGS - VT)\ :sup:`2` (1 + lambda VDS) in saturation. They are written to ``build/devices/parameters.csv`` for every device, length, corner and temperature.

.. list-table::
   :header-rows: 1

   * - parameter
     - bias point
     - reason
   * - VT
     - VGS at ID = 300 nA W/L (nMOS) or 70 nA W/L (pMOS), \|VDS\| = 0.9 V, VSB = 0, log-linear between sweep points
     - the handout's definition
   * - lambda
     - slope over intercept of a straight line through ID against VDS from 0.9 V to 1.8 V, at VGS = VT + 0.4 V
     - every point lies well above its saturation voltage, and at 0.4 V of overdrive both devices are in strong inversion at every length, so the slope is channel-length modulation. At 0.2 V of overdrive the short pfet is still in moderate inversion, its current more than doubles from 0.9 V to 1.8 V, and the line has no positive intercept.
   * - uCox
     - 2 L s\ :sup:`2` / (W (1 + 0.9 lambda)), where s is the slope of a straight line through sqrt(ID) against VGS from VT + 0.1 V to VT + 0.3 V at \|VDS\| = 0.9 V
     - the overdrive range of the amplifier's strong-inversion devices, at the drain voltage of the VT point, with the lambda term taken out so that the model passes through the simulated current there

The three tables below give the handout's lengths at every corner and temperature.

.. include:: characterisation/vt.rst

.. include:: characterisation/ucox.rst

.. include:: characterisation/lambda.rst

Model against simulation
------------------------

The level-1 model is compared with the simulated current over its saturation region, which is taken as 0.1 V to 0.5 V of overdrive with VDS from VGS - VT to 1.8 V, at VSB = 0. The errors are relative to the simulated current and are written for every device, length, corner and temperature to ``build/devices/model_fit.csv``. The table gives them at tt and 27 C, with the corner and temperature of the largest RMS error.

.. include:: characterisation/model_fit.rst

The model is worst at low overdrive and high drain voltage, where it runs 30 % to 45 % under the nfet. There the device is still near moderate inversion, and drain-induced barrier lowering raises the current far more than a constant lambda. The pfet at 0.15 um is not described by the model at all (68 % worst error). The handout's current of 70 nA per square puts its VT about 0.35 V below that of the long pfet, in moderate inversion, so the sqrt(ID) slope above it is small and the extracted uCox is a third of that at 0.30 um. The sizing tool never uses the level-1 model, only the tables.

The plots show the simulated current (solid) against the model (dashed) at tt and 27 C for the handout's lengths, written by the same command.

.. figure:: characterisation/fit_nfet_01v8_l0.15.png

.. figure:: characterisation/fit_nfet_01v8_l0.3.png

.. figure:: characterisation/fit_nfet_01v8_l0.75.png

.. figure:: characterisation/fit_pfet_01v8_l0.15.png

.. figure:: characterisation/fit_pfet_01v8_l0.3.png

.. figure:: characterisation/fit_pfet_01v8_l0.75.png

Passives
--------

``res_high_po`` and ``res_xhigh_po`` are simulated at W = 1.41 um and lengths of 10 um and 40 um with 0.1 V across them, and ``cap_mim_m3_1`` as squares of 10, 20 and 40 um by an AC run at 1 MHz. Each runs at the nominal, high and low resistor and capacitor corners of the kit (library sections tt, hh and ll) and at the three temperatures. A straight line through the two resistances gives the sheet resistance per drawn square and the end resistance of both heads together. A least-squares fit over the three capacitors gives the area and the perimeter terms. ``build/devices/passives.csv`` holds every term with its spread against the same term at nominal and 27 C, and the sizing tool takes its passive spreads from that file through ``hasmo.devices.passives`` (``resistance``, ``capacitance``, ``spread`` and ``spread_range``).

.. include:: characterisation/passives.rst

Over corners and temperature a 1.41 um by 40 um ``res_high_po`` spans 0.829 (low, -40 C) to 1.206 (high, 125 C) of its typical value, and a 40 um MIM square 0.886 (low) to 1.120 (high). The kit's MIM model has no temperature term. In ngspice the body of ``res_xhigh_po`` is a behavioural resistor whose value depends on its own voltage, and ngspice drops its temperature coefficient there, so only its heads vary with temperature. The amplifier and the bias generator use ``res_high_po``.

Pair mismatch
-------------

Pairs of each device are run at tt and 27 C in the kit's mismatch models (library section ``tt_mm``), 400 pairs at each size and gm/ID, with a fixed seed (``.option seed``) in each deck. Both devices of a pair take the gate voltage of that gm/ID from the tables at \|VDS\| = 0.9 V. sigma(dI/I) is the standard deviation of the difference of the two drain currents over their mean, and ``build/devices/mismatch.csv`` holds it. ``hasmo.devices.mismatch`` interpolates it (``sigma``) and fits A in sigma = A / sqrt(W L) at each gm/ID (``pelgrom``).

.. include:: characterisation/mismatch.rst

In this install the kit's mismatch acts on the threshold alone (the ``deltox`` term is commented out, and voff and nfactor carry none), so sigma(dI/I) is gm/ID times the pair's threshold spread, and sigma sqrt(W L) over gm/ID is nearly the same at every point. The nfet's threshold term carries a width and length factor of the kit (1.18 at 4 by 0.5 um, 0.98 at 32 by 4 um), so a plain Pelgrom fit of the nfet is off by up to 16 % at the smallest size.

gm/ID lookup
------------

``hasmo.devices.lookup.Tables(root)`` reads the stored tables. ``lookup(device, quantity, corner=, temp=, gm_id=, l=, vds=, vsb=)`` returns any stored quantity, ``vgs``, or a ratio of two of them (``gm/id``, ``id/w`` in A/um, ``gm/gds``) and ``ft`` (gm / (2 pi cgg)). VDS and VSB are interpolated bilinearly on the grid. gm/ID is inverted to VGS by searching down from the highest VGS for the first crossing, because the pfet's gm/ID has a hump in moderate inversion (at 0.15 um, tt and 27 C it reads 14.1 at 0.4 V, 15.2 at 0.6 V and then falls), so the strong-inversion solution is the one taken. Between two stored lengths the value is interpolated in log L, and in the log of the value where both are positive. The temperature must be a stored one. A request off the grid raises ``OffGrid`` with the name of the axis (``gm_id``, ``l``, ``vds``, ``vsb``, ``temp``, ``corner`` or ``device``), and VDS = 0 is off the grid because it carries no current.

Near Lmin and at high gm/ID the pfet's solution at 0.15 um can lie in weak inversion while that at 0.30 um is in strong inversion, and a value between the two lengths then means nothing. The lookup does not detect this case.

Second routes
-------------

Each kind of figure above is compared at one point with an independent calculation or simulation. The tests run in ``make test``, and ``python3 -m pytest -s`` prints the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - point
     - second route
     - limit
     - result
   * - VT
     - both devices, L = 0.75 um, tt, 27 C
     - ``.meas`` on a separate deck with a 0.5 mV VGS step (``test_threshold_against_a_measure_on_a_separate_deck``)
     - 2 mV
     - nfet 0.60267 V against 0.60260 V, pfet 0.95842 V against 0.95838 V
   * - lambda
     - both devices, L = 0.75 um, tt, 27 C, VGS = VT + 0.4 V, \|VDS\| = 1.35 V
     - lambda / (1 + lambda VDS) against ngspice's gds / ID (``test_lambda_against_gds_over_id_of_ngspice``)
     - 20 %
     - nfet 0.04137 against 0.04054 1/V, pfet 0.03030 against 0.02967 1/V
   * - uCox
     - nfet, L = 3.0 um, tt, 27 C
     - u0 Cox computed from the model bin's u0 (with its length and width terms and its temperature exponent), toxe and epsrox (``test_ucox_against_mobility_and_oxide_of_the_model_card``)
     - 0.75 to 1.0 of u0 Cox, since bulk charge and field degradation lower the device
     - 224.1 against 259.6 uA/V2 (0.863)
   * - cgg, cdd
     - nfet, L = 0.75 um, tt, 27 C, VGS = 0.7 V, VDS = 0.9 V
     - AC run at 1 MHz on the gate and on the drain (``test_gate_and_drain_capacitance_against_an_ac_run``)
     - 2 %, 5 %
     - 17.458 against 17.430 fF, 2.816 against 2.817 fF
   * - resistor
     - ``res_high_po``, 1.41 by 40 um, nominal, 27 C
     - sheet resistance of the kit's parameter file times the squares (``test_high_po_against_the_sheet_resistance``)
     - 10 %
     - 9490.2 against 9219.9 Ohm, the rest being the heads
   * - MIM
     - 40 by 40 um, nominal
     - area times the kit's density (``test_mim_against_the_area_density``)
     - 5 %
     - 3224.0 against 3200.0 fF
   * - lookup
     - nfet, L = 1.0 um (between two stored lengths), tt, 27 C, gm/ID = 12, VDS = 0.6 V
     - operating point on a separate deck at the looked-up VGS (``test_between_lengths_against_a_separate_simulation``)
     - 5 % in gm/ID, 10 % in ID/W
     - -0.99 % and -0.17 %

The tests build their own small tables (both devices at 0.75 um and 3.0 um, tt, 27 C) rather than read ``build/devices``.

Run time
--------

The workers take one deck at a time from a common queue, and each runs its decks in a run folder of its own (``build/devices/run/wN``). The six tt tables that give the gate voltages of the mismatch decks (both devices at 0.5, 1 and 4 um) are swept first. The mismatch decks start as soon as these tables are written, and the passives and the other sweeps fill the rest of the queue, so both workers stay busy until the last deck.

A deck carries its section of the combined library in place of a ``.lib`` line, because ngspice reads every section of a library that a ``.lib`` line names. That took 3.2 s of the 5.6 s of one sweep deck (``ngspice -b`` on nfet_01v8, L = 0.5 um, tt, pinned to one core), and the section's own lines load in 0.16 s. ``test_library_section_sweeps_as_the_lib_line`` holds the two forms equal bit for bit. The sweeps write binary raw files, which ngspice writes about 1 s faster than ASCII ones and Python reads in 20 ms instead of 1.6 s. The tables built from them equal those built from ASCII files value for value after the cast to float32. A sweep deck now takes 3.0 s (cProfile of ``sweep.run_job`` on one core), of which ngspice takes 2.7 s and the compressed table 0.3 s.

The whole characterisation (90 transistor decks, the passives and 6 decks of mismatch pairs) is timed with ``rm -rf build && time taskset -c 6,7 make devices JOBS=2``, which holds it to two cores of the 8-core machine. The wall time is a benchmark, never a test.

.. list-table::
   :header-rows: 1

   * - code
     - wall time
     - user CPU time
     - printed stage times
   * - one deck at a time, binary raw files, library sections
     - 2 min 46 s
     - 4 min 42 s
     - all decks 159 s (the mismatch decks 29 s of it), extraction 5 s, report 2 s
   * - two fixed shares of the decks, ASCII raw files, ``.lib`` lines
     - 7 min 52 s
     - 13 min 55 s
     - sweeps and passives 421 s, mismatch 43 s, extraction and report 7 s

The present code stays well within the 6 minutes that CI gives this stage on 2 cores.

Refreshing the documents
------------------------

The tables and plots under ``doc/characterisation`` are copied from ``build/devices/doc`` by ``make characterisation-doc`` after a change of the sweeps or the extraction. The sign-off run holds the committed tables equal to the ones CI has just built. The plots are not compared.
