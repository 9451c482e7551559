Sizing
======

``python3 -m hasmo size designs/ota.toml`` (``make size``) sizes the folded-cascode OTA and its constant-gm bias generator ``cgm_bias`` from the characterised tables (see Characterisation), checks the sized design at the 63 points of the specification, and writes ``build/design/ota.json`` (every device's W, L, finger count and current, Cc, Rz and the bias resistor RB) and ``build/design/predictions.csv`` (``figure,corner,vdd,temp,value``). A design that fails a check is refused with the device, the check and the point named, the command exits non-zero and nothing is written. The limits and corners are read from ``signoff/ota.limits.toml``. Each of the 7 corners is evaluated at 1.62 V, 1.8 V and 1.98 V and at -40 C, 27 C and 125 C.

Every device is drawn as fingers of 4 um, the width of one table finger, so a device's width is always a multiple of 4 um (see Characterisation, section Transistor sweeps).

Circuit
-------

.. list-table::
   :header-rows: 1

   * - devices
     - function
   * - M1, M2
     - NMOS input pair, gates ``inp`` and ``inn``, bodies on ``tail``
   * - M5, M5c
     - tail source on ``vbn`` and its cascode on ``vbnt``
   * - M9, M10
     - PMOS folding sources on ``vbp``
   * - M11, M12
     - PMOS cascodes on ``vbpc``, each in its own n-well tied to its source
   * - M13, M14 over M15, M16
     - wide-swing NMOS cascode mirror, cascodes on ``vbnm``, M15 and M16 gated by the diode side ``x``
   * - M6, M7
     - second stage, NMOS driver and PMOS load on ``vbp``
   * - Cc, Rz
     - MIM Miller capacitor with a ``res_high_po`` zero resistor from ``out`` to the first-stage output ``o1``
   * - MAT, MA1, MA2, MS1, MS2, MD1, MD2, MO1, MO2, MND, MNO
     - slew boost. An auxiliary pair (MA1, MA2) on its own tail MAT, three times the main tail, works against two threshold sources (MS1, MS2) of 0.65 of the boost tail. Only when one side takes more than that does its PMOS diode (MD1, MD2, L = 0.3 um) conduct, and the excess is mirrored at a ratio of 1. On the inn side MO2 drives the folding node ``fb``, and its current passes M12 into ``o1``. On the inp side MO1 drives the sink mirror MND, MNO, and MNO draws from ``m2n``, the source of M14, so it pulls ``o1`` down through M14 without passing the mirror's diode node ``x``.
   * - MN1, MN2, MN2C, MP1, MP2, RB
     - beta multiplier with K = 4, RB in the source of MN2, the PMOS mirror on top. MP2 is the diode that sets ``vbp`` and MN1 the diode that sets ``vbn``. MN2 sits under a cascode MN2C whose gate is the tail cascode line ``vbnt``, so that its drain, and with it the generator's current, does not follow the supply.
   * - MPT and MDT, MPM and MDM, MNP and MDP
     - the cascode lines: a current from the generator into a diode for ``vbnt``, ``vbnm`` and ``vbpc``
   * - MSU1, MSU2, MSU3
     - start-up: MSU1 (16 devices in series, gates on ``vss``) pulls ``su`` up with about 1 uA, MSU2 (gate on ``vbn``) pulls it down once the generator runs, and MSU3 (gate on ``su``) pulls ``vbp`` towards ``vss`` while ``su`` is high

The connections of both cells are held in one description, ``designs/topology/folded_cascode_split_boost.toml``, which the sizing input names by its key ``topology``. It gives the ports of ``ota`` and ``cgm_bias``, the drain, gate, source and body of every device in each block, the resistors, the nodes of Cc and Rz, the first-stage output and the output, the node that each boost output drives, the supply branches and the matched cells of the schematic. The netlist writer and the nodal solve take every connection from it, and the model takes the capacitances on the first-stage output and the output, the driver, the supply branches and the nodes of the boost outputs, so a route that moves connections is another description. The operating point is still solved device by device by name, so a route with other devices also needs its own solve. ``python3 -m hasmo netlist --topology FILE`` writes the schematics of the sized design with another description. The routes of the slew study are such descriptions: ``designs/topology/folded_cascode_cascomp.toml`` (Cc from ``out`` to ``m2n``, the source of M14, and no Rz, where M6 and M7 grow until the nodal phase margin meets its row and allowance at every point instead of the p2 rule) and ``designs/topology/folded_cascode_fold_boost.toml`` (MO1 into ``fa`` and MO2 into ``fb``, no sink mirror), each with its sizing input in ``designs/routes/``. The split boost of the design refines the second of them (see Slew attempts). The earlier design, with both boost outputs into ``o1`` at ratios of 8 and more on L = 0.5 um, keeps its description ``designs/topology/folded_cascode_miller.toml`` and its input ``designs/routes/boost_at_o1.toml``, and the rebalanced Miller route of the study shares that description.

A description is refused when it is missing or cannot be read, when it names a device that the design lacks or leaves a device of the design without connections, and when a node joins fewer than two parts of its block (a port counts as one) or a named node is on no device. The first-stage output and the output may carry drains and gates only, and exactly one device, the driver, must have its gate on the one and its drain on the other.

Method
------

The operating point of every device at a point comes from the tables of that process corner and temperature, with the passives of that resistor and capacitor corner. Between grid values the tables are interpolated on the logarithm wherever both values are positive, because currents, conductances and capacitances vary near exponentially with the bias below threshold. Straight interpolation across VSB had put the generator's current 7 % high.

The generator is solved first by bisection on its current, with the body effect of MN2 and the unequal drain voltages of MP1 and MP2 counted. MN2's drain is the source of its cascode MN2C, the node where MN2C carries the core current with its gate on ``vbnt``, and ``vbnt`` is the diode MDT's voltage at the current that MPT gives at the core's VSG, both found by iteration to 1e-7 V. Each line voltage is the diode's gate voltage at the current its source gives. The drain voltage under each cascode (M5 under M5c, each folding source under its PMOS cascode, M15 under M13 and M16 under M14) is found by Brent's method to 1e-9 V with each cascode at its own drain voltage, and o1 is the gate voltage of M6 at M7's current with ``out`` at 0.9 V. Because ``x`` and ``o1`` differ, M16 would not carry what M12 brings to ``o1`` with equal pair currents. For the figures the share of the tail that M1 takes is therefore solved, as the loop of a follower sets it, by regula falsi to 1e-7 of the current.

GBW, phase margin, dc gain, CMRR, PSRR(vdd) and PSRR(vss) come from a small-signal nodal solve of the whole netlist of ``ota`` and ``cgm_bias`` (``hasmo/sizing/nodal.py``). Each device enters with gm, gds and gmb and its full charge matrix (cgg, cgs, cgd, cdd, cdg, cds, cbg, cbd, cbs, with the overlap and junction terms), and the resistors and Cc with their corner values. GBW is the 0 dB crossing of the differential gain, found on a sweep of 20 points per decade and closed by bisection, and the phase margin is read at that crossing. The rejection figures are the ratios of the differential gain to the gains from the common mode and from each supply at 1 Hz.

The output swing is read as the swing bench reads it. The operating point is solved with the output held at each voltage (the pair split solved as the loop sets it, so ``o1`` and M6, M7, M12 and M14 move with it), the nodal solve gives the open-loop gain A there, and an edge is the first output voltage from 0.9 V at which the incremental gain of the gain -1 amplifier, -A / (A + 2), leaves its value at 0.9 V by more than 1 %. A walk in steps of 0.1 V finds the bracket and bisection closes it to 1 mV; an output voltage without an operating point counts as outside. The swing is twice the nearer edge. With a dc gain near 110 dB the edge lies where A has fallen to about 200, far into the triode region of M6 or M7.

The slew rate is predicted as the slew bench reads it (``hasmo/sizing/slew.py``). The nodal network of the OTA is placed in each amplifier of the bench, the gain -1 amplifier with its two 10 kOhm resistors and the follower, each with CL = 3 pF, and stepped in time by backward Euler (50 ps steps to 300 ns, then 1 ns steps to 1 us) from the operating point: 1 V with a 1 ns edge at the gain -1 amplifier's input and 0.5 V at the follower's, both ways. Three clips stand for the large-signal limits. Each side of the input pair carries between no current and the smaller of the tail current and its folding source's current, which is where the folding node collapses (plan's review, finding 16). M6 carries between no current, so that a rising output has I7 alone, and its current with its gate at the folding node that feeds ``o1``. The boost is taken as ideal: it gives ``o1`` what the pair's gm times the input difference asks for beyond the class-A current, up to its own current with its pair fully steered, which comes from the tables (the boost tail less the threshold source's current at the diode's voltage, copied by MO2, or by MO1 and the sink mirror, into ``o1`` at its quiescent voltage). It has no delay and no gain of its own, so a boost that turns on late, as the committed one does, reads slower on the bench than in the model. Each edge is read as the bench reads it, 10 % to 90 % of the way from its level at the step to its value 1 us later, and the reading is the slowest of the four edges, or 0 where an edge overshoots by more than 10 % of its step or ends more than 5 % from its target. The linear reading is the same step with no clip. ``predictions.csv`` holds both at every point, with two slewing bounds: the first stage's class-A and boost current over Cc, and the output's, the smaller of I7 less the 50 uA that the network draws at the end of a rising edge and M6's largest current, over CL, Cc and the drain capacitance of M6 and M7 (plan's review, finding 17). The step model takes about 0.6 s a point on one core.

The tool sizes in these steps.

1. The pair's gm1 is set by the typical GBW and the first Cc (gm1 = 2 pi GBW Cc), and its current and width by its gm/ID and L. The width is cut down to a multiple of 4 fingers for the ABBA over BAAB pattern of ``ota_pair``, since a narrower pair loads the folding nodes less. The tail current is twice the pair's.
2. The generator's devices take the gm/ID and L of the tail (NMOS) and of the folding sources (PMOS) at the core current, and RB is the resistor that gives that current at the typical point. Every copy of a line has the length and density of its diode, except M7, the line feeds and the boost threshold sources, whose widths come from their own density at the line's voltage.
3. Every other device takes its width from its current and the gm/ID and L of its group. The start-up pull-up MSU1 is a stack of ``pull_up_series`` devices of one finger in series, which the tables take as one device of the same length and 1/16 of the width.
4. Each cascode line's feed is chosen by a ternary search for the largest least saturation margin of its stack over the 21 points at 1.62 V, with the whole tail in one input device counted for the tail, the folding sources and the mirror. MN2C starts at eight fingers, which leave MN2 room on a low ``vbnt`` while the feeds are searched, and its width is then searched alike for the larger of the two least margins of MN2 and MN2C, up to 16 fingers, because ``vbp`` sits as low as 0.36 V at 1.62 V and -40 C and the two must share it with RB's drop.
5. MA1 and MA2 widen a finger at a time until MAT, with the whole boost tail in one of them, keeps its saturation margin at every point.
6. M6 and M7 grow together until p2 is at least the ``p2_ratio`` times the fastest GBW at every point and I7 / (CL + Cc) meets ``driver.slew_vus`` at every point. Where the input gives a boost aim (``boost.slew_vus``), the boost's mirror ratio is then raised until the class-A current plus the boost's excess current (its tail less its threshold current) times the ratio, over Cc, meets that aim at the ends of the supply and temperature ranges, and the two steps repeat because the boost outputs load ``o1``. Where it gives none, the ratio of ``boost.gain`` is held, as it is in the design at 1. The slewing bounds of ``predictions.csv`` count more than these aims do, and a design whose slew reading is under its row at any point is refused with the point named, unless ``signoff/pending`` holds ``ota:spec:slew_rate/schematic``. The design is then written and the miss is printed (``hasmo size --pending``).
7. Rz is set to (1 + (C1 + C2) / Cc) / gm6 at the typical point. C1 and C2 are the capacitances on the first-stage output and on the output, the cdd of every drain and the cgs of every gate there, with CL added on the output, and gm6 is the driver's.
8. Where a boost output drives a folding node, the devices that carry the folding current and the boost are given room. Each device is judged with the pair and the boost fully steered either way at all 63 points. A folding source (M9, M10) short of its saturation margin widens the PMOS cascodes M11 and M12, which lowers its drain. M13 or M15 short of it widens the whole mirror M13 to M16, and the mirror's cascode line is then searched again as in step 4. A short boost output widens the boost diodes and outputs together. Each round widens a group by a fifth of its fingers, at least one, for at most 12 rounds, and the search stops where a device outside these groups is short, which the saturation check then names.
9. Cc is trimmed by the ratio of the slowest GBW to ``gbw_slowest_mhz``, with 1 % to spare, and the design is sized again with the new Cc and the line feeds of step 4 kept, until the GBW at its slowest point is at least ``gbw_slowest_mhz``. The tail current moves only in steps of one finger of M5 against MN1, so Cc is the finer setting.

The sizing input ``designs/ota.toml`` holds these targets and margins.

.. list-table::
   :header-rows: 1

   * - key
     - value
     - use
   * - ``gbw_typical_mhz``, ``cc_pf``
     - 15, 1
     - pair gm1, and the first Cc
   * - ``gbw_slowest_mhz``
     - 11
     - GBW at its slowest point, which Cc is trimmed to
   * - ``rejection_margin_db``
     - 1
     - cmrr, psrr_vdd and psrr_vss at every point over their rows, a refusal
   * - ``phase_margin_allowance_deg``
     - 1
     - phase margin at every point over its row, a refusal
   * - ``p2_ratio``
     - 3
     - p2 over the fastest GBW, a refusal
   * - ``mismatch_sigmas``
     - 3.5
     - the mismatch line and the boost's offset
   * - ``gain_hot_low_db``
     - 86
     - gain target at 125 C and 1.62 V, printed
   * - ``saturation_margin_v``
     - 0.02
     - added to each device's saturation voltage
   * - ``tail_resistance_mohm``
     - 4
     - least R_SS of the cascoded tail, a refusal
   * - ``[devices.*]``
     - gm/ID and L of each group
     - widths follow from the currents
   * - ``driver.slew_vus``
     - 37.89
     - aim of I7 / (CL + Cc) at every point. It was 36 V/us over a reading factor of 0.95 until the step model took the place of that factor.
   * - ``boost.tail_ratio``
     - 3
     - boost tail MAT over the main tail
   * - ``boost.threshold``
     - 0.65
     - current of the threshold sources MS1, MS2 over the boost tail
   * - ``boost.mirror_l``, ``boost.mirror_gm_id``
     - 0.3 um, 10
     - L and gm/ID of the boost diodes MD1, MD2 and outputs MO1, MO2
   * - ``boost.sink_l``
     - 0.3 um
     - L of the sink mirror MND, MNO, at the diodes' gm/ID
   * - ``boost.gain``
     - 1
     - mirror ratio of both sides, held because the input gives no ``boost.slew_vus``
   * - ``startup.pull_up_series``
     - 16
     - devices of MSU1 in series, for about 1 uA while the generator runs

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - limit
   * - saturation
     - every device with current, bias branches included, has VDS at least its own saturation voltage from the tables plus 20 mV, and never less than 4kT/q plus 20 mV, at all 63 points. It is judged at the quiescent point and with the whole tail in M1 and in M2. In the steered states M1, M2, M5, M5c, M9, M10, M11, M13 and M15 are judged, because o1 leaves its quiescent value while the stage slews, and MAT with the whole boost tail in MA1 or MA2. The boost's switches and the start-up devices are judged by their own checks.
   * - tail output resistance
     - R_SS = ro5c (1 + (gm5c + gmb5c) / gds5) + ro5 at least 4 MOhm at its worst point
   * - mismatch line
     - 2 gm1 R_SS / epsilon at least 80 dB at the typical point, with epsilon at 3.5 sigma
   * - mismatch lines of the rejection rows
     - cmrr, psrr_vdd and psrr_vss at the typical point at least 80 dB with 3.5 sigma of every matched pair (see Mismatch lines)
   * - rejection rows
     - cmrr, psrr_vdd and psrr_vss at least their rows plus 1 dB at all 63 points
   * - phase margin
     - at least its row plus 1 deg at all 63 points
   * - output swing
     - at least its row at all 63 points, read as the swing bench reads it (see Method)
   * - second pole
     - p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)) at every point at least 3 times the fastest GBW
   * - boost off
     - the threshold current, less 3.5 sigma of its own mismatch, above the boost pair's share with a 3.5 sigma input offset of the main and auxiliary pairs, at every point
   * - start-up off
     - the injector's current while the generator runs at most 1 % of the bias current, at every point
   * - start-up walk
     - at every point, the net current into ``vbn`` with the loop broken at MN1's gate stays positive from the lowest ``vbn`` of the tables (25 mV) up to the running state, crosses zero only there, and the estimated climb to half the running current (the capacitance on ``vbn`` over that net current) is within the startup row's 10 us
   * - operating point
     - every point has one; a point where the model finds none is a refusal

Mismatch lines
--------------

The mismatch line of each rejection row is taken at the typical point from the nodal solve. Each matched pair (M1 and M2, M9 and M10, M11 and M12, M13 and M14, M15 and M16) in turn has the threshold of its second device moved by plus and minus 1 mV, the operating point and the pair split of the follower are solved again, and the slope of the common-mode and supply gains across the two is multiplied by the sigma of that pair's threshold difference, A / sqrt(W L). A is the slope that the pair mismatch table (``build/devices/mismatch.csv``) gives for that device type, sigma(dI/I) sqrt(W L) over gm/ID. The parts add in quadrature, and 3.5 times their sum is added to the magnitude of the nominal gain. A design whose line is under its row is refused.

The model reads a device with a moved threshold as the table's device at a gate voltage moved by the same amount, so at fixed voltages it carries another current, with the gm and gds of that current. This is how the kit's mismatch acts. Before the lines counted thresholds they moved the width of the second device by 1 %, which scales its current, gm and gds together. With a threshold offset a device in strong inversion changes its gm by less than half of its current change, so once the follower's loop has balanced the currents into ``o1``, a mismatched mirror or pair of folding sources passes a small signal with another ratio than its currents. Every branch current follows the supply through the generator (7.4 %/V at tt), and that part reaches ``o1`` as a differential current. A width offset keeps the two ratios equal and lost this term. It also gave the input pair parts that the kit does not have, because a threshold offset of M1 or M2 is an input offset that the loop takes up and leaves every current and gm as it was.

Every device's threshold was moved by 1 mV in turn in a scratch deck of the sign-off schematic (a source in series with each gate, at tt, 1.8 V, 27 C, not kept), and the slope of each gain was taken times that device's sigma from the table, A / sqrt(2 W L). The parts of the pairs at 1 sigma (magnitudes of the gains, V/V):

.. list-table::
   :header-rows: 1

   * - devices
     - common mode: width line, present line, ngspice
     - vdd: width line, present line, ngspice
     - vss: width line, present line, ngspice
   * - M1, M2
     - 2.55, 0, 0.00
     - 4.42, 0, 0.00
     - 1.87, 0, 0.00
   * - M9, M10
     - 5.74, 5.80, 4.21
     - 1.82, 5.61, 7.02
     - 3.92, 11.41, 11.23
   * - M11, M12
     - 2.19, 2.23, 2.88
     - 6.88, 6.92, 7.77
     - 4.70, 4.69, 4.89
   * - M13, M14
     - 0.16, 0.15, 0.11
     - 0.64, 0.69, 0.71
     - 0.80, 0.84, 0.81
   * - M15, M16
     - 7.57, 6.37, 4.76
     - 0.37, 14.09, 16.28
     - 7.95, 20.46, 21.04
   * - the other 43 devices
     - not counted, 0.01
     - not counted, 0.06
     - not counted, 0.05
   * - root sum of squares
     - 10.08, 8.90, 6.98
     - 8.41, 16.64, 19.37
     - 10.23, 23.86, 24.36

The devices outside the pairs (the generator, the cascode lines, M5 and M5c, M6 and M7, the boost and the start-up devices) hold under 0.1 % of every variance, the largest being M6, MN1 and M5, so the lines leave them out. The sum of the parts of ngspice is within 8 % of the spread of 100 samples (7.55, 18.82 and 24.55, see Mismatch lines against samples), so the table's sigma fits these sizes and independent parts add in quadrature. The mirror M15, M16 holds 73 % of the variance of the vss gain and 71 % of the vdd gain in the present line, and the folding sources 23 % and 11 %.

With a mirror of 4 by 2 um at gm/ID 12 the supply lines were 66 dB by the first version of this method, which scaled the small-signal parameters of one device at a fixed operating point. The mirror then moved to gm/ID 8 on L = 4 um, which halves its sigma. The generator's current still moves by 7.4 %/V with the supply at tt, so a generator whose current does not follow the supply is the next step where the supply lines must rise.

Epsilon is the root sum of squares of sigma(dI/I) of the pair, of the folding sources scaled by I_fold / I_pair, and of the mirror scaled by its current over the pair's. Each sigma is gm/ID times A / sqrt(W L). In this kit's models the mismatch acts on the threshold alone, so the slope holds at every gm/ID.

Sized design
------------

The device table and the predicted figures below were written by ``make sizing-doc`` (``python3 -m hasmo size designs/ota.toml -j 8``). The line searches, the figures and the output swing at every point and the start-up walk run in worker processes, and the rest on one core. The present code writes the same tables (see Run time).

.. include:: sizing/devices.rst

.. include:: sizing/predictions.rst

.. include:: sizing/checks.rst

The sizing accepts the design with every check at the 63 points, and took 626 s on 8 cores. GBW is predicted at 14.9 MHz at tt and 11.05 MHz at its slowest point (ss, 1.62 V, 125 C), and the phase margin at 68.29 deg at tt and 60.0 deg at its least (ss_rclow, 1.62 V, 125 C). The slew reading is 11.86 V/us at tt and 6.54 V/us at its worst point (ff_rchigh, 1.62 V, -40 C) against its 30 V/us row, and the design is written, with the miss printed, because ``signoff/pending`` holds ``ota:spec:slew_rate/schematic``. The linear reading is 22.66 V/us at tt and 15.36 V/us at its worst point (ff_rchigh, 1.62 V, 125 C), so the closed loop's own step keeps the design from the row whatever the boost gives (see Slew attempts). The mismatch lines at 3.5 sigma read cmrr 83.6 dB, psrr_vdd 86.1 dB and psrr_vss 81.4 dB at tt, over their 80 dB rows. A supply line under its row would be written only while the pending list held the project's row ``hasmo:draw:psrr_mismatch``, and a cmrr line under its row is refused (``tests/test_mismatch_listed.py``). The list holds no such row now. Power is a stretch row, at 688 uW at tt and 1119 uW at most (ff, 1.98 V, 125 C), within the plan's budget of about 750 uA, 1.4 mW at 1.8 V.

Run time
--------

Nearly all of the sizing's time goes to table lookups. A profile of the whole run on one worker (``python3 -m cProfile -m hasmo size designs/ota.toml -j 1``) gave these shares.

.. list-table::
   :header-rows: 1

   * - part
     - commit 4f6ca3f
     - this code
   * - whole run under the profiler
     - 583 s
     - 256 s
   * - table lookups (``Tables.state``)
     - 487 s, 2.03 million
     - 207 s, 1.07 million
   * - device states asked for
     - 6.54 million
     - 3.13 million
   * - output swing at 63 points
     - 298 s
     - 99 s
   * - start-up walk at 63 points
     - 116 s
     - 94 s
   * - cascode-line searches
     - 96 s
     - 34 s
   * - open-loop sweeps (``nodal.crossing``)
     - 18.5 s
     - 6.7 s

These changes brought it down. Results are the same unless the entry says otherwise.

- Each worker keeps the device states it has solved (up to 200,000, then starts afresh), because the searches ask for the same state about three times over. The output swing alone solved 17,600 distinct states of 62,400 requests at one point.
- A lookup by current density or gate voltage blends the drain-current curve alone, since the tables hold finite values only (``read_table`` refuses any other), and the first blend across VDS takes logarithms stored with the table. A lookup gave the same value to the last bit on 20,000 requests recorded from a sizing run.
- The drain voltage under each cascode, the start-up node and the boost's rest points are found by Brent's method to 1e-9 V. It takes 8 to 10 evaluations where bisection to 1e-7 V took 25 or 26, and its roots lie within 4e-8 V of the bisection's. This is the one change that moves the results. Against the sizing of commit 4f6ca3f one current of ``ota.json`` moved in its fifth digit (MSU1, 1.2145 uA to 1.2144 uA) and 13 of the 567 predicted figures moved by 0.01 dB in their last printed digit. Every device size and the tables above stayed as they were.
- The open-loop sweep of 241 frequencies is one batched solve, which gives the same gains as the single solves at one third of the time.
- The passive terms are read once for each model, not once a resistance.

``tests/test_reference.py`` holds ``build/design`` to ``tests/cases/sized_reference.json``, written by ``python3 -m hasmo.sizing.reference write`` from the sizing of commit 4f6ca3f: every number of ``ota.json`` within 0.1 %, and the nine predicted figures at tt, 1.8 V, 27 C, at ss, 1.62 V, 125 C and at ss_rclow, 1.62 V, 125 C within 0.1 %, or 0.01 dB and 0.01 deg. A change of the sizing that means to move the design writes the reference again.

The wall time of ``python3 -m hasmo size designs/ota.toml -j 2`` pinned to two cores (``taskset -c 0,1``) of the 8-core machine was 241 s with the kept states alone and 125 s with every change above. The same sizing of commit 4f6ca3f took 372 s on six workers (``taskset -c 2-7``).

Since MN2 sits under its cascode the sizing takes three to four times as long: ``make size JOBS=8`` took 10 min 27 s and 11 min 41 s on the 8-core machine with the code of commit 14396d5, against 4 min 20 s on three cores before. Each generator solve now iterates the tail cascode line and MN2's drain at every step of its bisection, the line searches solve the generator again whenever MPT moves, and the start-up walk takes about 20 s a point. CI therefore gives the sizing 16 min, the sign-off 25 min, the characterisation 5 min and the tests 5 min, so that the time-outs still add up to 60 min. The two-core figures below are from earlier code, and a two-core run of the present code does not fit the 60 min.

CI runs each stage under a time-out, and writes the wall times with the core count to ``build/timings.txt`` (``make timings`` runs ``.ci/run`` for them). The two runs below are ``.ci/run`` on clean clones with an empty HOME: one pinned to two cores of the 8-core machine (``taskset -c 0,1``, so ``nproc`` reads 2) on commit cb13346, and one on all 8 cores on commit 5b372fb. Both ended SIGNOFF OPEN with every failing item in the pending list. Their schematic figures are equal at every point, and the least of each row equals that of the run on commit 0438422 in section Schematics (gbw 10.95 MHz, phase_margin 57.47 deg, psrr_vss_mismatch 79.67 dB).

.. list-table::
   :header-rows: 1

   * - stage
     - 2 cores
     - 8 cores
     - time-out
   * - ``make devices``
     - 163 s
     - 51 s
     - 7 min
   * - ``make size``
     - 126 s
     - 85 s
     - 7 min
   * - ``make netlist``
     - 0 s
     - 1 s
     - 30 s
   * - ``make test-all`` (439 tests)
     - 120 s
     - 67 s
     - 6 min
   * - ``make layout rings``
     - 4 s
     - 4 s
     - 30 s
   * - ``make predictions``
     - 59 s
     - 59 s
     - 4 min
   * - ``signoff run signoff/ota.toml``
     - 1207 s
     - 457 s
     - 31 min
   * - whole run, with the install of pytest, pytest-xdist, KLayout, NumPy and Matplotlib
     - 28 min 1 s
     - 12 min 6 s
     - 59 min with 3 min for the install

The slew reading's step model, added after these runs, took the sizing to 154 s and the tests to 144 s in a run of commit e0a1c78 pinned to two cores in the same way (29 min 29 s in all, the sign-off run 1221 s), within the time-outs, and left every schematic figure of the sign-off run as it was.

The machine ran two to three times slower in a later session, with the same code: the sizing of commit c9a1246 took 7 min 18 s pinned to two cores while other runs used the other six, against 154 s before. A clean-clone run of commit e139ca4 pinned to four cores took 182 s for the device tables, 280 s for the sizing, 205 s for the tests, 140 s for the predictions and 1180 s for the sign-off run, and one of commit f3b8d3a on all 8 cores 118 s, 248 s, 177 s, 158 s and 1118 s. The time-outs of the devices, sizing, test and prediction stages were raised to the values in the table, so that they hold at the 8-core figures of that machine with room to spare, and the netlist and layout stages were cut to 30 s. At that speed a two-core run would not end within 60 min, which the sign-off stage alone would exceed.

The sign-off run takes most of the time. Its spec check (the eight benches at 63 points and the 30 samples) took 946 s on two cores and 236 s on eight, and its fault runs 261 s and 221 s. Its share will grow with the post-layout runs of the top cell.

Second routes
-------------

Each kind of figure that the tool reports is recomputed at one point by ``tests/test_sizing_routes.py``, ``tests/test_nodal.py`` and ``tests/test_mismatch.py`` in ``make test``, on the design of the run above. ``python3 -m pytest -s`` prints the pairs below.

.. list-table::
   :header-rows: 1

   * - figure
     - second route
     - limit
     - result
   * - GBW
     - gm1 / (2 pi Cc) from the typical gm1 and Cc of ``ota.json``, which the poles near the crossing can only lower
     - 0.9 to 1.0 of gm1 / (2 pi Cc)
     - 15.056 MHz predicted against 16.242 MHz from gm1 / (2 pi Cc)
   * - open loop and rejection
     - ngspice of the written netlist at tt, 1.8 V, 27 C, loop closed at DC through 1 GH
     - GBW 3 %, PM 1.5 deg, gain 1 dB, rejection 3 dB
     - GBW 15.06 against 15.08 MHz, PM 66.31 against 66.32 deg, gain 113.5 against 113.6 dB, cmrr 130.3 against 130.3 dB, psrr_vdd 112.2 against 114.0 dB, psrr_vss 107.4 against 108.5 dB
   * - mismatch slopes
     - slope of the common-mode and supply gains with the threshold of M16 or M10 moved by 1 mV either way, a source in series with its gate in ngspice of the flat netlist
     - 30 %
     - M16: 5060 against 4782 (common mode), 11200 against 12110 (vdd), 16260 against 16890 (vss); M10: 12650 against 11500, 12220 against 13540, 24870 against 25040, per volt
   * - mismatch lines
     - the samples' lines of ``python3 -m hasmo mismatch-draw`` (100 samples, see Mismatch lines against samples)
     - 1 dB, and the cmrr line under the samples' by at most 2 dB
     - psrr_vss 74.86 against 74.84 dB, psrr_vdd 78.02 against 77.20 dB, cmrr 83.61 against 85.20 dB (an expected failure of the 1 dB case)
   * - R_SS
     - ngspice run of M5 and M5c alone at their line voltages and the tail node, at tt, 1.8 V, 27 C and at the point of the least R_SS
     - 25 %
     - 13.43 MOhm against 14.00 MOhm, 6.68 MOhm against 6.70 MOhm (ss_rclow, 1.98 V, 125 C)
   * - output swing
     - twice the room left about 0.9 V by the saturation voltages of M6 and M7 plus 20 mV each, from the tables at the operating point (the sizing run on commit efddabb), which the gain window can only widen; and the swing bench itself in ``hasmo predictions``
     - the bench within 50 mV
     - 1.346 V at tt and 1.023 V at ss_rclow, 1.62 V, 125 C from the saturation voltages, against 1.704 V and 1.407 V (least, ff, 1.62 V, 125 C) from the gain window; the bench read 1.7047 V and 1.405 V
   * - linear slew reading
     - a 10 mV step of the gain -1 amplifier and of the follower of the slew bench on the committed schematics in ngspice, scaled to 1 V and 0.5 V, at tt, 1.8 V, 27 C and at ff_rchigh, 1.62 V, -40 C (``tests/test_slew_routes.py``)
     - 10 %
     - gain -1: 23.62 against 23.53 V/us at tt and 16.07 against 15.33 V/us at ff_rchigh; follower: 30.66 against 30.55 V/us and 20.55 against 19.52 V/us
   * - first stage's current
     - ngspice of the flat netlist at ff_rchigh, 1.62 V, -40 C with ``o1`` held at its quiescent voltage and 0.3 V across the inputs, both ways, without and with the boost, and with more current pulled from the tail (``tests/test_slew_routes.py``)
     - 10 %
     - class A 5.65 against 5.51 uA, with the boost 26.37 against 28.08 uA (MNO) and 25.87 against 27.56 uA (MO2), 6.89 against 6.73 uA with the tail raised to 0.8 of the folding current; with the tail raised to 1.6 times the folding current of 8.61 uA the folding node collapses and ngspice gives 3.46 uA
   * - output's slewing bound
     - ngspice of the flat netlist at ff_rchigh, 1.62 V, -40 C with ``o1`` driven to vss, so that M6 is off and Cc is held, and no feedback network; the output's slope from 0.5 V to 1.3 V (``tests/test_slew_routes.py``)
     - 5 %, which I7 / (CL + Cc) without the drain capacitance of M6 and M7 misses
     - 52.42 against 52.29 V/us, and 58.64 V/us without the drain capacitance
   * - slew reading
     - edges of known slope, an overshoot and a settling band just inside and past the bench's 10 % and 5 %, and the slowest of four edges in either order (``tests/test_slew.py``)
     - 1e-3
     - 20 V/us and 6 V/us ramps read back
   * - power
     - VDD times the sum of the branch currents of ``ota.json``
     - 10 %
     - 769.27 uW against 769.27 uW
   * - generator
     - gm of MN1 against ln(K) / RB of weak inversion
     - ratio 0.6 to 1.0
     - 81.5 uS against 117.4 uS (0.695), since MN1 runs in moderate inversion and MN2 has body effect
   * - mismatch table
     - a separate 100-pair run of nfet 4 by 0.5 um at gm/ID 12
     - 15 %
     - 4.62 % against 4.54 %
   * - start-up
     - ngspice of the whole ``ota`` as a follower from 0 V (``tests/test_startup.py`` at two points, ``python3 -m hasmo.sizing.startup`` at all 63)
     - startup row
     - see Start-up

Start-up
--------

``python3 -m hasmo.sizing.startup build/design/ota.json`` runs the whole ``ota`` as a unity-gain follower in ngspice, with every node at 0 V, ``inp`` at 0.9 V and vdd ramped from 0 V in 1 us and in 1 ms, at all 63 points, one run folder and one thread for each run. A point passes when MP2's current enters and stays within 5 % of the model's running current within the startup row's 10 us after the end of both ramps. On the design of the run above (39 s with 6 workers) every point passed. The latest settling was 2.98 us after the end of the 1 us ramp (ss, 1.62 V, -40 C), and after the 1 ms ramp the current was already within 5 % when the ramp ended. The simulated running current was within 1.6 % of the model at every point, and MSU1 carried 0.51 uA to 1.95 uA.

The walk in the sizing finds one stable state, the running one, at every point, and its climb estimate is at most 4.05 us (sf, 1.62 V, 125 C) with MN2 under its cascode (2.99 us before it). The walk solves MN2 with its drain at the node where MN2C carries the same current, for the line that MPT and MDT give at the walk's ``vbp``, and repeats until that node stops moving. Where MN2C cannot lift the node above MN2's source it sits at the tables' lowest drain voltage, and with ``vbp`` at the bottom the stack carries nothing. This takes the walk to about 20 s a point. In the sign-off run of commit 14396d5 the startup bench settled within 1.79 us to 2.73 us at all 63 points (the latest at ss, 1.62 V, -40 C). A short dip of the supply is not covered: after a dip to 0.9 V for 10 us the generator takes 20.13 us to come back at ss, 1.62 V, -40 C, 16.47 us without the cascode, because MSU2 keeps the start-up off while ``vbn`` holds near 0.5 V (Design review, section Review of the cascoded generator, finding 1). A cascode on MP1 as well, with its gate on ``vbpc``, never started in a scratch run at tt, 1.8 V, 27 C and at ss and sf, 1.62 V, -40 C, because ``vbpc`` is fed from ``vbn`` and holds that cascode off at zero current. Without MSU3 the core takes 150 us to 300 us to climb by the same estimate and is refused, and ngspice holds it at zero current at tt, 1.62 V, -40 C after a 1 us ramp.

Schematics
----------

``python3 -m hasmo netlist`` (``make netlist``) writes ``build/netlist/ota.spice`` and ``build/netlist/cgm_bias.spice`` from ``build/design/ota.json``, and ``make schematics`` copies them to ``cells/``, where the sign-off compares the committed copies with the built ones. ``cgm_bias`` holds the beta multiplier, its start-up and the three cascode lines. ``ota`` holds an instance of ``cgm_bias``, the amplifier and the slew boost, and instances of the drawn matched cells in place of their devices (``ota_pair`` for M1 and M2, ``ota_mirror_p`` for M9 and M10, ``ota_mirror_n`` for M15 and M16, ``ota_cc`` for Cc). Both hold kit devices only (nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1), and MSU1 is written as 16 instances in series. Neither cell is drawn yet, so the sign-off holds their schematic to the rows.

The benches are plain ngspice decks in ``benches/`` that instantiate ``ota`` and take the supply from ``{vdd}``.

.. list-table::
   :header-rows: 1

   * - bench
     - circuit
     - prints
   * - ``openloop.sp``
     - loop closed at DC through 1 GH from ``out`` to ``inn``, 1 F from ``inn`` to ground, ``inp`` at 0.9 V, CL = 3 pF, read at 1 Hz, GBW at the first falling 0 dB crossing and the phase margin at the last one, which reads 0 where the gain crosses 0 dB more than once on its sweep of 40 points per decade (``tests/test_bench_openloop.py`` holds it to loops with and without a gain bump)
     - ``adm_db``, ``gbw_mhz``, ``pm_deg``
   * - ``op.sp``
     - unity-gain follower at 0.9 V
     - ``power_uw``, ``vos_mv``
   * - ``rejection.sp``
     - the open-loop circuit with the far end of the 1 F on its own source, four runs at 1 Hz (``inp``, ``inp`` and the far end together, ``vdd``, ``vss``) with the same mismatch sample
     - ``cmrr_db``, ``psrr_vdd_db``, ``psrr_vss_db``
   * - ``swing.sp``
     - gain -1 amplifier with 1 MOhm resistors, DC sweep of the input from -0.2 V to 1.8 V in 5 mV steps, incremental gain within 1 % of its value at 0.9 V
     - ``vout_pp``
   * - ``slew.sp``
     - a gain -1 amplifier (10 kOhm resistors) stepping ``swing`` (1 V) about 0.9 V, 0.4 V to 1.4 V and back, and a follower stepping ``rise`` (0.5 V) up from 0.9 V and back, CL = 3 pF each, 1 ns input edges 1 us apart, a fixed step of 0.25 ns
     - ``sr_vus`` (0.8 of the step over the 10 % to 90 % time of the slowest of the four edges, or 0 where an output overshoots by more than 10 % of its step or has not reached its level by the next edge), ``settle_ns`` (the latest time from an input edge until the output stays within 5 % of the step) and ``sr_scaled_vus`` (the slowest edge with each slope scaled to steps of 1 V and 0.5 V and none set to 0, which ``hasmo predictions`` reads from a run with ``swing`` and ``rise`` at 10 mV as the linear reading)
   * - ``noise.sp``
     - the open-loop circuit, ``.noise`` of ``out`` from 1 kHz to 10 GHz, the integrated output noise over the dc gain at 1 Hz
     - ``vn_uvrms``
   * - ``distortion.sp``
     - the gain -1 amplifier of ``slew.sp`` with a 0.5 V, 5 MHz sine about 0.9 V at its input, 10 periods at 1 ns, the last 5 written to ``distortion.txt`` and read by ``benches/thd.py`` (FFT, harmonics 2 to 9), with ngspice's ``fourier`` on the same run
     - ``thd_db``, ``thd_fourier_db``
   * - ``startup.sp``
     - follower with every node at 0 V and vdd ramped in 1 us and in 1 ms (Gear integration), the supply current against an operating point solved with a ``.nodeset`` at the running state, settling within 5 % from the end of the ramp
     - ``settle_us``, the later of the two ramps, or the length of the run where the current never settles or the reference is under half the typical supply current

The supply current stands for the bias current in ``startup.sp`` because every branch of the amplifier mirrors the generator, and the bench's own source reads it on any netlist. With trapezoidal integration the current that charges the supply's capacitance during the ramp alternates from step to step by up to 5 %, so the bench uses Gear integration. Every point of the DC sweep of ``swing.sp`` falls back to gmin stepping, so one run takes about 20 s. It comes with ngspice's HSPICE compatibility mode (``set ngbehavior=hsa``), which the sign-off sets for every run: in a scratch run at tt of 41 points from 0.8 V to 1.0 V, the same deck took 2.1 s with 39 gmin steppings under that setting and 0.5 s with one, at the first point, without it. The boost, the start-up injector and a 1 GOhm load on ``nd``, ``a1``, ``a2`` or ``su`` each left 379 to 392 of the 401 points of the full sweep stepping (387 with none of them), and the swing read the same 1.7047 V in each.

In the run of ``signoff run signoff/ota.toml --only spec`` on commit 14396d5 the schematic read the figures below at all 63 points (the mismatch rows over 30 samples at tt).

.. list-table::
   :header-rows: 1

   * - row
     - least (greatest for startup)
     - where
     - limit
   * - gbw
     - 10.87 MHz
     - ff_rchigh, 1.62 V, -40 C
     - 10 MHz
   * - phase_margin
     - 59.82 deg
     - ss_rclow, 1.62 V, 125 C
     - 55 deg
   * - cmrr
     - 116.2 dB
     - fs, 1.62 V, 125 C
     - 80 dB
   * - psrr_vdd
     - 97.6 dB
     - ss_rclow, 1.62 V, 125 C
     - 80 dB
   * - psrr_vss
     - 95.0 dB
     - ss_rclow, 1.62 V, 125 C
     - 80 dB
   * - slew_rate
     - 5.94 V/us, missed (23.0 V/us at most, no edge overshooting)
     - ff_rchigh, 1.62 V, -40 C
     - 30 V/us
   * - output_swing
     - 1.405 V
     - ff, 1.62 V, 125 C
     - 1 V
   * - startup
     - 2.73 us
     - ss, 1.62 V, -40 C
     - 10 us
   * - cmrr_mismatch
     - 94.7 dB
     - sample 10
     - 80 dB
   * - psrr_vdd_mismatch
     - 87.4 dB
     - sample 21
     - 80 dB
   * - psrr_vss_mismatch
     - 85.7 dB
     - sample 21
     - 80 dB

Every binding row but slew_rate holds at every point. The slew bench reads 5.94 V/us to 23.0 V/us with no edge overshooting, against 4.62 V/us to 10.8 V/us and 0 at all 21 points at 125 C for the design before the split boost, and the step model predicts it within 20 % at every point (see Predictions against the schematic). At tt the stretch rows read input noise 0.22 uV, settling 89.1 ns and distortion -30.0 dB, and over the points dc_gain 104.7 dB to 116.6 dB, power 437 uW to 1131 uW (687 uW at tt, 1.8 V, 27 C) and an offset of 3.62 mV at three sigma over 30 samples. The noise row divides the output noise integrated from 1 kHz by the dc gain, and with the dominant pole near 31 Hz that integral is set by the flicker noise near 1 kHz, so the figure is not the noise over the amplifier's bandwidth. The distortion reading is set by slewing, because the 0.5 V, 5 MHz sine needs 15.7 V/us. The three planted faults (``tests/faults/``) halve the area of Cc, keep three of the seven fingers of M5 and widen MSU2 64 times in ``load_design``, which hands the sized design to both writers, and are judged by phase_margin, gbw and startup. The plan judges the halved tail by slew_rate, but that row fails on the schematic without the fault, and the sign-off refuses a fault whose row fails without it (a CI run of commit 5dc6eb6 failed on this), so gbw judges it until the slew row is met.

Mismatch lines against samples
------------------------------

``python3 -m hasmo mismatch-draw --samples 100 --seed 20261226`` (``hasmo/sizing/sampled.py``) is the second route of the mismatch lines. It runs the rejection bench through ``signoff sim`` at tt, 1.8 V, 27 C with that count of samples and that seed, so that the sign-off's own start-up file draws them, and reads the run without mismatch and every sample. The bench prints the real and imaginary parts of the differential, common-mode and supply gains at 1 Hz beside its three figures. These have no row, and the sign-off judges the same rows with them as without. For each row the command reports the worst sample and the count under the row, from the sign-off's values of the samples, and the samples' line

.. code-block:: text

    20 log10(|A_dm| / (|A| + 3.5 sigma))

where A_dm and A are the differential gain and the row's gain of the run without mismatch, and sigma is the spread of the samples' complex gains about their mean. It writes ``build/mismatch/samples.json``, and it fails on a missing run, a sample without a value, a line that cannot be read or a ``signoff sim`` run past its time-out (600 s). The 100 samples took 41 s on two cores.

The sizing's lines are checked against the command on each design. On the design before the split boost (``designs/routes/boost_at_o1.toml``, the draw of commit 3153af2) and on the present design (``tests/cases/mismatch_draw/samples_tt.json``, from the run of commit 14396d5) it gave:

.. list-table::
   :header-rows: 1

   * - row
     - before: samples' line, worst sample, under 80 dB
     - before: sizing's line, width offsets and present
     - now: samples' line, worst sample, under 80 dB
     - now: sizing's line
   * - cmrr_mismatch
     - 85.20 dB, 87.29 dB, 0
     - 82.5 dB, 83.61 dB
     - 85.98 dB, 88.96 dB, 0
     - 83.57 dB
   * - psrr_vdd_mismatch
     - 77.20 dB, 79.86 dB, 1
     - 83.8 dB, 78.02 dB
     - 85.03 dB, 86.05 dB, 0
     - 86.12 dB
   * - psrr_vss_mismatch
     - 74.84 dB, 77.05 dB, 6
     - 82.0 dB, 74.86 dB
     - 81.62 dB, 84.59 dB, 0
     - 81.35 dB

On the present design the psrr_vss line lies 0.27 dB under the samples' line, and ``tests/test_nodal.py`` holds it within 1 dB of the kept draw. The psrr_vdd line lies 1.09 dB above the samples', on the unsafe side, and the cmrr line 2.41 dB under them. Both cases are held as listed misses (strict expected failures) in the same test, the psrr_vdd one with its cause not traced. The review found the tool's generator 0.99 %/V sensitive to the supply at tt where ngspice reads 1.53 %/V (Design review, section Review of the cascoded generator, finding 3), which may be that cause, and the vdd part of M10's threshold in ``tests/test_nodal.py`` reads 157.6 per volt in the model against 913.4 in ngspice, also a listed miss. Nearly all of the common-mode parts come from the pair split that each mismatch causes, through the difference between the pair's gm and gds as they follow its current. The drawn pair has 24 fingers of 2 um where the tables have 4 um (see Predictions against the schematic), and ngspice bins a device by its finger width, so the pair's gm and gds follow its current differently from the tables'. With the 4 um fingers of the flat netlist ngspice gives the common-mode slope of M16 within 6 % of the model, and with the drawn pair 25 % under it.

The psrr_vss_mismatch row is met on the schematic (85.70 dB in sample 21 of the 30 fixed samples, commit 14396d5), and the draw of seed 20261226 leaves no sample under 80 dB. Adding MN2C moves the order of the random draws, so the 30 samples before and after are other draws. On the same draws, with MN2C kept and its gate tied to vdd, the review read psrr_vss_mismatch 79.07 dB and psrr_vdd_mismatch 79.85 dB in sample 21, against 85.70 dB and 87.44 dB with its gate on ``vbnt`` (Design review, section Review of the cascoded generator). The attempts that led there:

1. The mirror M15, M16 at gm/ID 8 on L = 4 um and the refusal of supply lines under 80 dB, judged by the width offsets. The 30 samples read 79.67 dB in sample 4.
2. The mirror widened to 8 um and 16 um at L = 4 um, in a scratch run of the model on the design of commit 0438422. Its sigma(dI/I) stayed near 0.9 %, since the devices run in strong inversion, and the phase margin at ss_rclow, 1.62 V, 125 C fell to 55.9 deg and 53.1 deg. A model-only run at 32 um raised the present psrr_vss line only to 76.7 dB.
3. A folding ratio of 1.25 in place of 1.5, which lowers the current that the mirror and the folding sources carry. A study run of the model (not kept) put the psrr_vss line at 77.5 dB, and the sizing refused the variant for psrr_vdd and psrr_vss of 69.5 dB and 69.8 dB and a phase margin of 49.3 deg at ss_rclow, 1.62 V, 125 C.
4. The generator's supply sensitivity. In the present lines the mirror and the folding sources turn the generator's 7.4 %/V at tt into a differential signal, so MN2, whose drain followed the supply, was put under a cascode. In scratch runs of copies of the split boost's schematic (not kept) a cascode on MN2 alone, gated by ``vbnm``, raised the draw's psrr_vss line from 74.86 dB to 81.81 dB with its worst sample at 84.59 dB, and cascodes on MN2 and MP1 together to 85.71 dB, but the second never started. In the model ``vbnm`` left MN2C no drain voltage at ss_rclow, 1.62 V, 125 C, where ``vbp`` sits 0.54 V under it, so MN2C takes the lower tail cascode line ``vbnt``, and the sizing searches its width (see Method). The generator's current now moves less than a third as much from 1.62 V to 1.98 V (``tests/test_cascoded_generator.py``).

Slew attempts
-------------

The slew_rate row is missed on the schematic. The attempts to meet it so far:

1. The earlier design as sized (``designs/routes/boost_at_o1.toml``). The boost tail equals the main tail, the threshold sources carry 0.75 of it, and the sizing raised the mirror ratio from 8 to 51 (50 since MA1 and MA2 were widened for Design review, finding 29) until the boosted rate met its target. The CI run on commit 5b727a4 read 4.76 V/us to 11.6 V/us, and 0 at 17 of the 21 points at 125 C, where the gain -1 output overshoots, and the run on commit 0438422 reads 4.62 V/us to 10.8 V/us and 0 at all 21. The ratio of 50 puts about 0.32 pF on each diode node (the tables at tt, most of it the gate of MO1 or MO2), which the boost's excess current of 1.8 uA must pull down, and the sizing's turn-on delay puts that at 60 ns to 610 ns over the 63 points, past the edge. A boost that lets go as slowly rings the loop at 125 C.
2. A fast boost (``short mirrors``): a boost tail three times the main tail, diodes and outputs on L = 0.15 um with a mirror ratio of 3, the sink mirror on L = 0.5 um.
3. Threshold sources at the PMOS line's length (``long sources``), so that the threshold tracks the generator's diode. In the model the threshold over the boost tail then spans 0.68 to 0.71 over the 63 points, against 0.70 to 0.92 for the sized design.
4. A threshold near the whole boost tail (``high threshold``), so that the boost lets go earlier in the edge.

``python3 -m hasmo.sizing.boost_study`` (commit e5c89c0, ``--resistor 10k``) rewrote the boost in copies of the schematic's cells and ran the slew deck at seven points; the three resized boosts read the same on commit 96262c1, where the sized boost still had MA1 and MA2 of 4 um. The slowest edge and the largest overshoot of the four edges at three of them:

.. list-table::
   :header-rows: 1

   * - boost
     - tt, 1.8 V, 27 C
     - ss, 1.62 V, -40 C
     - ff, 1.98 V, 125 C
   * - sized
     - 7.6 V/us, 0 %
     - 4.7 V/us, 0 %
     - 12.3 V/us, 30 %
   * - short mirrors
     - 26.0 V/us, 16 %
     - 10.9 V/us, 2 %
     - 72.4 V/us, 35 %
   * - long sources
     - 20.7 V/us, 11 %
     - 9.3 V/us, 2 %
     - 57.2 V/us, 36 %
   * - high threshold
     - 8.0 V/us, 1 %
     - 4.8 V/us, 0 %
     - 23.0 V/us, 13 %

No resized boost reads 30 V/us at the cold end without ringing at the hot one. Three causes stand against it:

- The boost's current comes from the bias current, which the model puts at 0.70 to 1.51 times its typical value over the points, so a boost that gives 30 V/us at ss, 1.62 V, -40 C gives twice that or more at ff, 1.98 V, 125 C.
- Once the boost lets go, the output keeps its slope for about one time constant of the second pole, 1 / (2 pi p2), near 2.5 ns. At 60 V/us that carries the output 0.15 V on, three times the 50 mV (10 % of 0.5 V) that the follower's step allows. A threshold that lets go earlier leaves the last part of the edge to the class-A rate, 4.7 V/us at the cold end.
- The boost's diode node must move by about a threshold voltage on its excess current before the boost acts, and back before it lets go. Short devices bring this to a few nanoseconds, still comparable with the 13 ns of a 0.4 V rise at 30 V/us.

So the row is out of reach by resizing this boost. The plan's class-AB output stage, or a boost whose current does not follow the bias current, is the next step, and either is a change of the architecture that needs the plan's review first. With the 50 kOhm network that the slew deck had before, the same boosts overshot 7 to 11 points of the step more on the gain -1 edge (``--resistor 50k`` on commit 96262c1), because the network's pole with the 0.25 pF on ``inn`` sat near 26 MHz (see Design review, finding 31); the deck now has 10 kOhm.

Three more attempts came from the slew study (section Slew study), each a route sized by the tool over its variants and its best variant run in ngspice at six points:

5. Rebalanced Miller: the pair current and Cc set for a slowest GBW near 27 MHz, ten variants of the folding sources, the mirror, the second stage and the boost. The best read 0 V/us at every point and missed PM, psrr_vdd, psrr_vss and the mismatch rows.
6. Cascode compensation: Cc from ``out`` to ``m2n`` with no Rz, three variants. The best read 0 V/us to 18.1 V/us, and PM 0 at three points from a gain bump.
7. Faster boost: the boost into the folding nodes, four variants at the committed and at wider bandwidths. The best read 10.0 V/us at the slowest point and 0 at the other five, where an edge overshoots.

The chosen route's boost was then taken further, first in copies of its schematic and then through the sizing:

8. The chosen route's boost on the bench. Scratch runs (not kept) of copies of the faster boost's v1 schematic were made at eight points, the study's six with ff, 1.98 V, 125 C and fs, 1.62 V, -40 C. With the inp side's output off no edge overshot, and the reading fell to the class-A rate (4.58 V/us at ff_rchigh, 1.62 V, -40 C, 7.52 V/us at tt). With a ratio of 3 on both sides the follower still overshot by 69 mV at tt (0 V/us). With a ratio of 1 on the inp side and 6 on the inn side no edge overshot, and the reading was 6.21 V/us to 22.9 V/us. A ratio of 2 on the inp side overshot at ss_rclow and at ff at 125 C. A higher threshold on the inp side (0.78 of the boost tail) with a ratio of 2 or 3 still overshot at 125 C and read 4.9 V/us to 5.0 V/us at the cold end. A ratio of 1 on both sides into ``fa`` and ``fb`` overshot nowhere and read 5.94 V/us to 22.0 V/us, but the follower's rising edge came to 46.5 mV over its 0.5 V step at ss_rclow, 1.62 V, 125 C, against the 50 mV allowed. Sized at a ratio of 1 into ``fa``, the route was refused. The steered current through M11 into the mirror needed M13 to M16 widened until the phase margin fell to 49.4 deg at ss_rclow, 1.62 V, 27 C.
9. The inp side's boost drawn from ``m2n`` through a sink mirror at L = 0.3 um, the first fix of the slew study's review (Design review, section Review of the slew study, finding 2). At a ratio of 6 the follower still overshot by 130 mV at tt, so the late release is not caused by ``x`` alone. At a ratio of 1 on both sides no edge overshot at the eight points, the largest excursion was 25.8 mV over the step at ss_rclow, 1.62 V, 125 C (46.5 mV with the boost into ``fa``), and the reading was 5.94 V/us to 22.0 V/us.
10. The split boost sized by the tool, which is the design (see Circuit). The sign-off's spec run on the schematic (``signoff run signoff/ota.toml --only spec`` at commit 0164b49) reads 5.97 V/us at ff_rchigh, 1.62 V, -40 C to 23.1 V/us at ss_rclow, 1.98 V, 125 C, and no edge overshoots at any of the 63 points. The earlier design read 4.62 V/us at least, and 0 at all 21 points at 125 C. With MN2 of the generator under its cascode (commit 14396d5) the same run reads 5.94 V/us to 23.0 V/us, again with no edge overshooting.

The row stays out of reach. At this bandwidth the closed loop's own step reads about 15 V/us at the slowest points (the least linear reading is predicted at 15.4 V/us, and the review simulated 14.97 V/us at ff_rchigh, 1.62 V, -40 C), so no boost reaches 30 V/us there. A stronger rising boost rings at 125 C, because the boost's current follows the bias current and its steered share spreads 5 to 1 over the points (Design review, section Review of the split boost, finding 3). The next steps are a wider bandwidth with the mirror poles and the mismatch rows held, and a boost whose current does not follow the bias current. Each is a change of the architecture.

Slew study
----------

The study takes the three routes of the plan (section Slew rate) and the committed design as a reference through the sizing and ngspice. ``python3 -m hasmo study designs/study.toml`` sizes each route's variants, each a set of overrides of the route's sizing input, by every check of the sizing at the 63 points. A refused variant is still written with its figures, so that the study shows how far it falls short. The best variant of each route is the one whose binding rows other than slew_rate all hold, then the one with the largest least margin over the binding rows, and a variant that every check passed ranks above a refused one. That variant's schematic is run through ``signoff sim`` at six points (tt, 1.8 V, 27 C, where the specification's ranges cross: ff_rchigh, 1.62 V, -40 C, the slowest GBW of the committed design; ss_rclow, 1.62 V, 125 C, the least PM and the worst rejection; the passives against the transistors at ss_rclow, -40 C and ff_rchigh, 125 C; and ss, 1.62 V, 125 C, the slowest GBW of the routes' sizings), and the rejection bench with 30 samples at tt. The 1.98 V points were not run, and the startup row is not read by the study, since the sizing's start-up walk judges it for every variant.

.. list-table::
   :header-rows: 1

   * - route
     - variants sized
     - best variant
     - how it falls short on the schematic
   * - committed (reference)
     - 1
     - v1
     - slew_rate 4.62 V/us to 8.68 V/us, and 0 at the three 125 C points, where an edge overshoots; psrr_vss_mismatch 79.7 dB
   * - rebalanced Miller
     - 10, four of them not sized
     - v2 (mirror at L = 1 um, folding sources at L = 2 um)
     - slew_rate 0 at all six points, where the rising gain -1 edge overshoots by 28 %; PM 48.9 deg, psrr_vdd 69.9 dB and psrr_vss 69.8 dB at ss_rclow, 1.62 V, 125 C; the three mismatch rows 68.3 dB to 82.4 dB
   * - cascode compensation
     - 3, two of them not sized
     - v1 (Cc to ``m2n``, no Rz)
     - PM 0 at tt and at both -40 C points, where the loop gain crosses 0 dB three times, against 60 deg to 74 deg predicted; slew_rate 0 to 18.1 V/us; psrr_vdd_mismatch 67.8 dB and psrr_vss_mismatch 65.8 dB
   * - faster boost
     - 4
     - v1 (boost into ``fa`` and ``fb``, ratio 6 at L = 0.3 um, boost tail 3 times the main tail, committed bandwidth)
     - slew_rate 10.0 V/us at ff_rchigh, 1.62 V, -40 C and 0 at the other five points, where a rising edge overshoots; psrr_vss_mismatch 79.2 dB; refused by the sizing for saturation with the pair and the boost fully steered

The table below was written by the study and is kept in ``doc/study/slew_study.rst``. Each route gives its variants with their least predicted figures, and its best variant predicted beside simulated at every point, with the ``signoff sim`` command that ran it and the least margin of each binding row from the simulated figures.

.. include:: study/slew_study.rst

Choice
~~~~~~

No route meets every binding row at the study's points, and none keeps every binding row but slew_rate either: the committed design and the faster boost both miss psrr_vss_mismatch by under 1 dB in the worst of the 30 samples (79.7 dB and 79.2 dB), and the two bandwidth routes miss PM, psrr_vdd, psrr_vss or the mismatch rows by 10 % to 100 %. The faster boost is chosen, for these reasons.

- It keeps every other binding row that the committed design keeps, with the same bandwidth, the same phase margin (least 58.2 deg at ss_rclow, 1.62 V, 125 C) and rejection within 1 dB.
- Its boost acts within the edge. At the slowest point it reads 10.0 V/us against 4.62 V/us for the committed design, two thirds of the linear reading there (15.2 V/us).
- It no longer loads ``o1`` with the boost's mirror. With the mirror at L = 2 um that load kept p2 under the fastest GBW at any M6 current in the rebalanced Miller route (v3 to v6).
- Its faults are known and lie within the route: the boost lets go late, so a rising edge overshoots by more than the bench's 10 % at five of the six points, and the folding sources, the boost outputs and the mirror leave saturation with the pair and the boost fully steered, at every supply.

The review of the chosen route (Design review, section Review of the slew study) traced the overshoot to the mirror's diode node ``x``, which the boost's current into ``fa`` lifts by about 0.38 V at tt and which comes back too late, and found the steered first stage giving 16.5 uA to 25.4 uA into ``o1`` at -40 C and 1.62 V, under the 27.6 uA that 30 V/us takes across Cc. The reviewer's remedies (the rising side's boost injected where no node of large swing lies in its path, the path from ``fa`` sized for the steered current, a boost current that does not follow the bias current) are for the route's next sizing, with the phase margin and the mismatch rows held at a wider bandwidth.

Its least margin over each binding row at the six points on the schematic (``signoff sim``, in ``doc/study/slew_study.rst``):

.. list-table::
   :header-rows: 1

   * - row
     - least
     - where
     - margin
   * - gbw
     - 10.9 MHz
     - ff_rchigh, 1.62 V, -40 C
     - +9.0 %
   * - phase_margin
     - 58.2 deg
     - ss_rclow, 1.62 V, 125 C
     - +5.8 %
   * - slew_rate
     - 0 V/us (10.0 V/us at ff_rchigh, 1.62 V, -40 C)
     - tt, 1.8 V, 27 C and four more points
     - -100 %
   * - cmrr
     - 120.2 dB
     - ss_rclow, 1.62 V, 125 C
     - +50.2 %
   * - psrr_vdd
     - 100.7 dB
     - ss_rclow, 1.62 V, 125 C
     - +25.9 %
   * - psrr_vss
     - 97.4 dB
     - ss_rclow, 1.62 V, 125 C
     - +21.8 %
   * - output_swing
     - 1.395 V
     - ss_rclow, 1.62 V, 125 C
     - +39.5 %
   * - cmrr_mismatch
     - 91.1 dB
     - tt, 1.8 V, 27 C, 30 samples
     - +13.9 %
   * - psrr_vdd_mismatch
     - 80.4 dB
     - tt, 1.8 V, 27 C, 30 samples
     - +0.5 %
   * - psrr_vss_mismatch
     - 79.2 dB
     - tt, 1.8 V, 27 C, 30 samples
     - -1.0 %

In the plan's terms the chosen route is the committed budget with a new boost. Cc is 0.919 pF, gm1 93.2 uS at 4.10 uA a side, the tail 8.20 uA, the folding sources 12.3 uA each at L = 4 um, M6 and M7 271 uA at tt, and the power 697 uW at tt (769 uW for the committed design). The boost tail is 24.2 uA, three times the main tail, with threshold sources of 0.65 of it, and its diodes and outputs are at L = 0.3 um with a ratio of 6, so that MO1 puts up to about 6 times the excess into ``fa`` and MO2 into ``fb``. The sizing estimates its turn-on at 27 ns at worst (fs, 1.62 V, -40 C: 85 fF through 0.96 V at 3.0 uA), against the plan's 3 ns, and its current at rest at 1 nA into the folding nodes.

The chosen route was refined into the split boost (Slew attempts, attempts 8 to 10) before it became the design, because the route's own sizing refused it and its rising edges rang. The study's table, a generated file, still shows variant v1 as it was run.

Why the slew row is out of reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The best reading of the study is 10.0 V/us, by the faster boost at ff_rchigh, 1.62 V, -40 C, where it did not overshoot, and 0 at the other five points. The split boost that refined it reads 5.94 V/us as the least of all 63 points (commit 14396d5, with the generator's cascode), with no edge overshooting. Two limits keep every route, the split boost included, from 30 V/us at every point.

- At the committed bandwidth the closed loop's own step reads 15.2 V/us at the slowest point, so no boost can reach the row there (plan, section Slew rate).
- At the bandwidth that the row needs (a slowest GBW near 27 MHz, so a fastest one near 47 MHz to 55 MHz), the poles of the folding nodes and of the mirror must move up, and shorter folding sources and mirror devices move them, but with less area the mismatch rows fall. The rebalanced Miller route shows the trade over its variants: with the mirror and the folding sources at L = 4 um PM fell to 24 deg, at L = 1 um and 2 um it reached 48.9 deg in ngspice but psrr_vss_mismatch fell to 68.3 dB, and no length between met both. psrr_vdd and psrr_vss at ss_rclow, 1.62 V, 125 C fell to 68 dB to 78 dB in every variant at that bandwidth, in the faster boost's too (v2 to v4). Cascode compensation reached the bandwidth with PM predicted at 56 deg or more, but in ngspice its loop gain crosses 0 dB three times at tt and at -40 C, which the open-loop bench reads as a PM of 0, and its mismatch rows fell to 66 dB to 80 dB.

The nodal model does not show the gain bump of cascode compensation: it reads one crossing and 60 deg to 74 deg of PM at the points where ngspice finds three, so the sizing's PM rule cannot keep that route stable. Until the model sees the bump, that route cannot be sized. ``tests/test_study_bump.py`` holds the case at ss_rclow, 1.62 V, -40 C and at tt as a listed miss (an expected failure that fails the run once it passes), beside a case at ss_rclow, 1.62 V, 125 C where model and bench agree on one crossing.

Each route sized and simulated is an attempt at the slew row. Section Slew attempts lists the ten made so far, the study's routes as attempts 5 to 7 and the split boost as attempts 8 to 10.

Predictions against the schematic
---------------------------------

``python3 -m hasmo predictions`` (``make predictions``, in CI) runs the open-loop, op, rejection, swing and slew benches through ``signoff sim --schematic`` at the typical point and at the slowest and fastest points of the GBW prediction, and the slew bench once more with steps of 10 mV (``--at swing=0.01 --at rise=0.01``) for the linear reading. It fails where an error exceeds the plan's tolerance (GBW 15 %, phase margin 5 deg, gain, CMRR and PSRR 6 dB, slew rate and linear reading 20 %, swing 50 mV, power 10 %). A figure at a point that ``signoff/pending`` lists as ``hasmo:predict:ota:FIGURE/CORNER_VDD_TEMP`` is printed as a listed miss and does not fail. Such a row fails once its figure is within tolerance at that point, or when the point is no longer one of the three, so that it must leave the list. Its run on the design that ``tests/cases/sized_reference.json`` holds (``make predictions`` at commit 14396d5) printed:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 1.8 V, 27 C
     - ss, 1.62 V, 125 C (slowest)
     - ff, 1.98 V, 27 C (fastest)
   * - gbw
     - 14.896 against 14.898 MHz, +0.0 %
     - 11.054 against 11.412 MHz, +3.2 %
     - 20.154 against 19.909 MHz, -1.2 %
   * - phase_margin
     - 68.29 against 68.452 deg, +0.16 deg
     - 72.119 against 71.947 deg, -0.17 deg
     - 63.054 against 63.391 deg, +0.34 deg
   * - dc_gain
     - 113.89 against 114.07 dB, +0.18 dB
     - 108.56 against 108.68 dB, +0.12 dB
     - 114.69 against 114.86 dB, +0.17 dB
   * - cmrr
     - 130.21 against 128.37 dB, -1.84 dB
     - 122.6 against 121.22 dB, -1.38 dB
     - 131.21 against 130.1 dB, -1.11 dB
   * - psrr_vdd
     - 113.21 against 113.17 dB, -0.04 dB
     - 105.21 against 105.23 dB, +0.02 dB
     - 117.06 against 116.75 dB, -0.31 dB
   * - psrr_vss
     - 108.18 against 108.42 dB, +0.24 dB
     - 101.43 against 101.63 dB, +0.20 dB
     - 110.55 against 110.61 dB, +0.06 dB
   * - output_swing
     - 1.7039 against 1.7047 V, +0.0008 V
     - 1.4256 against 1.4248 V, -0.0008 V
     - 1.7023 against 1.7047 V, +0.0024 V
   * - slew_rate
     - 11.855 against 11.552 V/us, -2.6 %
     - 10.847 against 11.573 V/us, +6.7 %
     - 17.126 against 16.045 V/us, -6.3 %
   * - slew_linear
     - 22.662 against 22.611 V/us, -0.2 %
     - 15.503 against 16.083 V/us, +3.7 %
     - 34.814 against 34.13 V/us, -2.0 %
   * - power
     - 688.01 against 687.29 uW, -0.1 %
     - 629.71 against 639.93 uW, +1.6 %
     - 930.43 against 919.45 uW, -1.2 %

Each cell gives the prediction, then the schematic, then the error. Every figure holds at the three points, the slew reading within 6.7 %. ``python3 -m hasmo predictions --all-points`` on the values of the sign-off run of commit 14396d5 finds every figure within its tolerance at all 63 points. The worst errors are GBW -3.7 % (ff_rchigh, 1.62 V, -40 C, the slowest point of the schematic and not of the prediction), phase margin +0.73 deg (sf, 1.62 V, -40 C), slew_rate +9.2 % (ss, 1.98 V, 125 C), cmrr -2.70 dB (sf, 1.62 V, 125 C), psrr_vdd -3.11 dB (sf, 1.98 V, 125 C), psrr_vss +0.88 dB (fs, 1.62 V, 125 C), output swing -12.0 mV (fs, 1.62 V, -40 C), dc gain +0.30 dB (ff, 1.98 V, 125 C) and power +1.7 % (ss_rclow, 1.62 V, -40 C). On the design before the split boost psrr_vdd had been predicted 20.2 dB under the schematic at sf, 1.98 V, 125 C, where the sink MNO sat on ``o1``; with the boost at ``fb`` and ``m2n`` that error is gone.

``python3 -m hasmo predictions --all-points`` (``make predictions-all``) runs no simulation. It compares ``build/design/predictions.csv`` with the schematic values of the last sign-off run (``build/signoff/ota/spec/values.csv``) at every point of the limits, and CI runs it right after the sign-off run. A swept row of the limits is compared where its bench figure is one that the sizing predicts (the row that reads ``openloop.gbw_mhz`` against the gbw prediction, for example). The mismatch rows read the same bench figures over samples and are left out. For each figure it prints the worst error with its point and the count of points past the tolerance, with the errors and tolerances of the three-point comparison, and a slew reading of 0 V/us (an overshoot) counts as a miss. A figure past its tolerance at any point fails unless ``signoff/pending`` lists ``hasmo:predict:ota:FIGURE/all_points`` with a reason, in which case it is printed as a listed miss. Such a row fails once the figure is within tolerance at every point, or when the figure is no longer compared, so that it must leave the list. A missing file or column, an unreadable value, or a point that one file holds and the other lacks also fails. The linear slew reading and the two slewing bounds have no row in the sign-off run and are named as not compared.

The pair is drawn with 24 fingers of 2 um where the sizing counts 12 of 4 um (see Layout), which moves the schematic's GBW by up to 3 % against the tables. The least GBW of the schematic (10.95 MHz at ff_rchigh, 1.62 V, -40 C) is not at the slowest point of the prediction.

The drawn cells' schematics carry the source and drain areas that the tables count (0.29 um on each side of every finger). Without them the schematic read the phase margin about 2 deg above the prediction (see Design review, finding 27).

With the extracted netlists of the matched cells in place of their schematics, a review read the phase margin 3.6 deg to 5.0 deg lower and GBW 4.5 % to 6.2 % lower, 54.6 deg at ss_rclow, 1.62 V, 125 C (see Design review, finding 26). The sizing does not yet budget the drawn folding-node capacitance, so the phase_margin row after extraction stays open.

Predictions against ngspice
---------------------------

A fresh review ran the written netlist of a design sized with the nodal solve in ngspice at all 63 points (see Design review, section Review of the nodal sizing). GBW was within 2.1 %, the phase margin within 0.17 deg and the dc gain within 0.51 dB at every point, and the generator's current within 1.6 %. The same review found the CMRR prediction 12 dB to 49 dB high and the supply rejection up to 6.4 dB high, because the operating point then held the pair currents equal and the cascodes at a fixed drain voltage. The balanced operating point above answers that, and the comparison with the schematic at all 63 points is in Predictions against the schematic.

A 30-sample ``tt_mm`` run of that review's design gave psrr_vss 77.9 dB, psrr_vdd 80.6 dB and cmrr 87.0 dB in its worst samples. The present mismatch lines of that design would have been 77.1 dB, 83.1 dB and 79.6 dB, so the method refuses it. The 30-sample rows on the present design are not built.

Boost at rest
-------------

At the quiescent point the slew boost must be off, so that its outputs neither add current to the first stage nor change its small-signal path. ``python3 -m hasmo boost-rest`` (``make boost-rest``) checks both on the schematic through ``signoff sim --schematic``.

The testbench ``benches/boost_rest.sp`` places the OTA as a unity-gain follower at 0.9 V with CL = 3 pF, solves the operating point and prints the drain current of M5 (``i_m5_ua``), the drain current of each boost output (``i_mo2_ua`` and ``i_mno_ua`` in the present design) and ``boost_rest``, the sum of the outputs' current magnitudes over that of M5. The outputs are the devices under ``[boost]`` in the topology description that ``designs/ota.toml`` names, and their models are read from ``cells/ota.spice``. The command passes both to the deck as ngspice variables in the ``.spiceinit`` lines of its own signoff configuration (``build/boost_rest/with/signoff.toml``), so the deck needs no edit when the boost moves to other nodes. The deck is run at the 63 points and in 30 mismatch samples at tt, 1.8 V, 27 C. Every point and every sample must have a run whose log prints each value once and readably, with ``boost_rest`` within 0.1 % of the ratio of the printed currents, and every ``boost_rest`` must be under 0.01.

The open-loop and rejection benches are then run at tt, 1.8 V, 27 C on the schematic and on a copy of it without the boost (``build/boost_rest/without/ota.spice``, with its own configuration beside it). The copy lacks MAT, MA1, MA2, MS1, MS2, MD1, MD2, MO1 and MO2, and MND and MNO where the design has them, and every other line is kept as it was. The dc gain, cmrr, psrr_vdd and psrr_vss must agree within 0.5 dB and the phase margin within 0.5 deg. GBW is printed for both and not judged. A missing tool, file, run or figure, a line that cannot be read and a time-out fail the command.

On the present design, ``python3 -m hasmo boost-rest -j 2`` at commit 14396d5 passed. The largest ``boost_rest`` was 2.57e-5 at fs, 1.98 V, 125 C, where MNO carried 0.18 nA, MO2 0.09 nA and M5 10.33 uA, and the 30 samples read at most 3.3e-7 (sample 1). The small-signal figures at tt, 1.8 V, 27 C with and without the boost:

.. list-table::
   :header-rows: 1

   * - figure
     - with the boost
     - without the boost
     - difference
   * - dc_gain
     - 114.07 dB
     - 114.07 dB
     - 0.000 dB
   * - phase_margin
     - 68.452 deg
     - 68.517 deg
     - +0.065 deg
   * - cmrr
     - 128.37 dB
     - 128.37 dB
     - 0.000 dB
   * - psrr_vdd
     - 113.17 dB
     - 113.12 dB
     - -0.050 dB
   * - psrr_vss
     - 108.42 dB
     - 108.39 dB
     - -0.030 dB
   * - gbw (not judged)
     - 14.898 MHz
     - 14.880 MHz
     - -0.018 MHz

The slow test of ``tests/test_boost_rest.py`` runs the same command and holds it to a pass. On the design before the split boost (commit 964ad48) the command failed: without the boost the phase margin rose by 1.71 deg, from the capacitance of MO2's drain on ``o1``, and psrr_vdd and psrr_vss fell by 1.82 dB and 1.03 dB, set by the sink MNO on ``o1`` although it carried only about 10 pA.
