# hasmo

hasmo sizes analog blocks on the SkyWater SKY130 process from gm/ID tables and draws their layout, and it is proved on a single-ended folded-cascode OTA with a constant-gm bias generator. The specification is the OTA table of Integrated Circuits Design Lab II, Analog and Power Management (section Single-Ended OTA, Specifications). Its limits and corners are in `signoff/ota.limits.toml`, which is locked and never edited.

## Use

    make          # tests, the device tables, every layout and schematic from source, the ring check and the sign-off run
    make test     # the fast unit tests, without those marked slow
    make test-all # every test, on as many pytest-xdist workers as there are cores
    make devices  # the device and passive tables alone
    make size     # the sized design and its predictions
    make timings  # CI's stages once, with their wall times and the core count in build/timings.txt

`make` runs from a fresh clone. The Python package is run as `python3 -m hasmo`:

| command | result |
|---|---|
| `python3 -m hasmo characterise [-j N]` | transistor tables, level-1 parameters, model-fit errors and passive terms in `build/devices`, described in Characterisation |
| `python3 -m hasmo size [designs/ota.toml]` | `build/design/ota.json` and `build/design/predictions.csv`, the sized OTA and cgm_bias with the predicted figure of every row at 63 points, the slew reading as the slew bench reads it with its linear reading and two slewing bounds among them; refuses a design that fails a check, described in Sizing. A slew reading under its row is written, with the miss printed, while `--pending` (`signoff/pending`) holds `ota:spec:slew_rate/schematic` |
| `python3 -m hasmo netlist [--topology FILE]` | `build/netlist/ota.spice` and `build/netlist/cgm_bias.spice`, the schematics of the sized design with the connections of the description that `designs/ota.toml` names, or of FILE (`make schematics` copies them to `cells/`) |
| `python3 -m hasmo predictions [-j N]` | the predicted gbw, phase margin, gain, rejection, swing, slew reading, linear slew reading (the slew bench with 10 mV steps) and power against the schematic in `signoff sim` at three points; fails past the plan's tolerances, except at the points that `signoff/pending` lists as `hasmo:predict:ota:FIGURE/CORNER_VDD_TEMP` |
| `python3 -m hasmo predictions --all-points` | no simulation: `build/design/predictions.csv` against the schematic values of the last sign-off run (`build/signoff/ota/spec/values.csv`) at all 63 points, the worst error of each figure with its point, against the same tolerances; fails past them, except for the figures that `signoff/pending` lists as `hasmo:predict:ota:FIGURE/all_points` (`make predictions-all`, run by CI after the sign-off run) |
| `python3 -m hasmo boost-rest [-j N]` | the boost outputs' drain currents at rest over the tail current at the 63 points and in 30 mismatch samples at tt, 1.8 V, 27 C, each under 0.01, and the open-loop and rejection figures at tt, 1.8 V, 27 C with and without the boost, within 0.5 dB and 0.5 deg; the schematic without the boost and both configurations go to `build/boost_rest`, described in Sizing, section Boost at rest |
| `python3 -m hasmo mismatch-draw [--samples N] [--seed S] [-j N]` | the rejection bench at tt, 1.8 V, 27 C under N mismatch samples in `signoff sim` (100 and seed 20261226 by default), each row's worst sample, count under its row and 3.5 sigma line from the spread of the samples' gains in `build/mismatch/samples.json`, described in Sizing, section Mismatch lines against samples |
| `python3 -m hasmo.sizing.reference check` | the sized design of `build/design` against `tests/cases/sized_reference.json` (ota.json within 0.1 %, the predictions at three points within 0.1 %, or 0.01 dB and 0.01 deg); `write` makes the reference from a build |
| `python3 -m hasmo study [designs/study.toml] [-j N]` | the slew study: each route's variants sized by every check, the best of each route run through `signoff sim` at the study's points and under mismatch at tt, the table in `build/study/doc/slew_study.rst` (kept in `doc/study/`); `--reuse` keeps what an earlier run sized and simulated, described in Sizing, section Slew study |
| `python3 -m hasmo.sizing.boost_study` | the slew bench on the schematic with the slew boost resized, for the attempts described in Sizing, section Slew attempts |
| `python3 -m hasmo layout` | `build/gds/CELL.gds` and `build/cells/CELL.spice` of every cell, from the sizes given by `--design` |
| `python3 -m hasmo check-rings GDS [CELL]` | the guard-ring check of one cell; exits non-zero and names the device group and the reason on a failure |

The committed schematics in `cells/` are written by `make cells` (which runs `python3 -m hasmo layout`), and the sign-off run holds them equal to a fresh build.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS with Magic and Netgen, extraction, and the testbenches over corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off. |
| KLayout Python module (`klayout.db`) | layout generators and the ring check |
| ngspice | the characterisation runs, and the benches through `signoff` |
| Magic, Netgen | extraction and LVS, through `signoff` |
| NumPy, Matplotlib | the device tables and their plots |
| pytest, pytest-xdist | the unit tests, in parallel in `make test-all` |

pytest, pytest-xdist, NumPy, Matplotlib and the KLayout module come from PyPI (`python3 -m pip install pytest pytest-xdist klayout numpy matplotlib`), which is what `.ci/run` does before it calls the test command, `make test-all`. A test that runs ngspice or signoff, or takes more than about 2 s, is marked `slow`. The sky130A kit must be installed under `$PDK_ROOT`. Rule values and GDS layer numbers are read from the kit's KLayout DRC decks and Magic technology file at run time.

## Status

The device and passive tables are built from source in every CI run, and their extraction is described in Characterisation. The sizing tool sizes the OTA and its bias generator from those tables in every CI run, writes their schematics, and `hasmo predictions` holds its predictions to the schematic at three points, and to the sign-off run's schematic values at all 63 points. The sign-off run holds the schematic to every row of the specification at the 63 points and under 30 mismatch samples; slew_rate is missed on the schematic, and the top cells are not drawn yet (Sizing, sections Schematics and Slew attempts). The slew study chose the faster boost, injected at the folding nodes, as the route to build on, and shows the slew row out of reach with the three routes of the plan (Sizing, section Slew study).

`signoff/pending` lists everything that is not met or not built yet, one row each, and CI prints it after every sign-off run. The matched cells `ota_pair`, `ota_mirror_n`, `ota_mirror_p` and `ota_cc` pass DRC, LVS and extraction. Each generator is also signed off at a second set of sizes (`tests/cases/alt_sizes.toml`, cells with the suffix `_alt`).

| cell | content |
|---|---|
| `ota_pair` | M1 and M2 in common centroid (ABBA over BAAB) with a dummy at each row end, in a p-well over deep n-well whose body is the common source, inside an n-well ring and a p+ ring |
| `ota_mirror_n` | two NMOS devices with common gate and source, interdigitated (ABAB) with dummies, in a p+ ring |
| `ota_mirror_p` | the same in PMOS, in an n+ ring inside its n-well |
| `ota_cc` | the Miller capacitor, a MIM capacitor on metal 3 and metal 4 |

The matched cells take their sizes from `build/design/ota.json` (Layout).
