PYTHON ?= python3
JOBS ?= $(shell nproc)

MOS_CELLS = ota_pair ota_mirror_n ota_mirror_p
ALT = tests/cases/alt_sizes.toml
SIZED = build/design/ota.json

.PHONY: all devices characterisation-doc size sizing-doc predictions predictions-all boost-rest netlist schematics layout cells rings signoff test test-all timings clean

all: devices size netlist test-all layout rings signoff

devices:
	$(PYTHON) -m hasmo characterise --out build/devices --doc build/devices/doc -j $(JOBS)

build/devices/parameters.csv:
	$(MAKE) devices

size: build/devices/parameters.csv
	$(PYTHON) -m hasmo size designs/ota.toml --out build/design -j $(JOBS)

build/design/ota.json:
	$(MAKE) size

# the predicted gbw, phase margin, gain and power against the schematic in signoff sim
predictions: build/design/ota.json
	$(PYTHON) -m hasmo predictions -j $(JOBS)

# the predictions against the schematic values of the last sign-off run at every point; it
# reads build/design and build/signoff and builds neither
predictions-all:
	$(PYTHON) -m hasmo predictions --all-points
# the boost's output currents at rest at every point and sample against 1 % of the tail, and the
# small-signal figures of the schematic with and without the boost, in signoff sim
boost-rest:
	$(PYTHON) -m hasmo boost-rest -j $(JOBS)

# refresh the committed tables of doc/sizing after a change of the sizing
sizing-doc: size
	mkdir -p doc/sizing
	cp build/design/doc/*.rst doc/sizing/

# refresh the committed tables and plots of doc/characterisation after a change of the sweeps
characterisation-doc: devices
	mkdir -p doc/characterisation
	cp build/devices/doc/*.rst build/devices/doc/*.png doc/characterisation/

# schematics of ota and cgm_bias from the sized design
netlist: build/design/ota.json
	$(PYTHON) -m hasmo netlist --design $(SIZED) --out build/netlist

# refresh the committed schematics of ota and cgm_bias after a change of the sizing
schematics: netlist
	cp build/netlist/ota.spice build/netlist/cgm_bias.spice cells/

layout: build/design/ota.json
	$(PYTHON) -m hasmo layout --design $(SIZED) --gds build/gds --cells build/cells
	$(PYTHON) -m hasmo layout --design $(ALT) --gds build/gds --cells build/alt --suffix _alt

# refresh the committed schematics after a change of the generators or sizes
cells: layout
	cp build/cells/*.spice cells/

rings: layout
	set -e; for cell in $(MOS_CELLS); do \
	  $(PYTHON) -m hasmo check-rings build/gds/$$cell.gds $$cell; \
	  $(PYTHON) -m hasmo check-rings build/gds/$${cell}_alt.gds $${cell}_alt; \
	done

signoff: devices size netlist layout
	signoff run signoff/ota.toml -j $(JOBS)

# the sizing tests read the characterised tables and the sized design of build/; test runs the
# fast ones, test-all every test on JOBS workers, as CI does
test: build/devices/parameters.csv build/design/ota.json
	$(PYTHON) -m pytest -q -m "not slow" tests

test-all: build/devices/parameters.csv build/design/ota.json
	$(PYTHON) -m pytest -q -n $(JOBS) tests

# wall time of every stage of CI and the core count in build/timings.txt, a benchmark
timings:
	bash .ci/run

clean:
	rm -rf build
