CELLS := bias bootsw clkgen comp ota1 ota2 trimdac
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LVS := $(CELLS:%=build/lvs/%.spice)
SIM := $(CELLS:%=build/sim/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists setup test check convert sine crossings offset clean
all: netlists

netlists: $(LVS) $(SIM)

# Plain netlists for LVS, as xschem writes them
build/lvs/%.spice: cells/%.sch cells/*.sym | build/lvs build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath cells)" \
	  -o $(abspath build/lvs) $(abspath $<) > build/lvs/$*.log 2>&1
	@test -s $@ || { cat build/lvs/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# Simulated netlists carry the estimated wire loads
build/sim/%.spice: build/lvs/%.spice cells/%.wire scripts/wireload.py | build/sim
	$(PYTHON) scripts/wireload.py $< cells/$*.wire VSS $@

build/lvs build/sim build/home/.xschem:
	mkdir -p $@

setup:
	bash scripts/setup.sh

test: netlists
	$(PYTHON) -m pytest -q tests

# Everything CI runs: unit tests, then every sign-off configuration whole
check: setup
	$(MAKE) test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The transistor modulator converting +0.25 V at typical
convert: setup netlists
	signoff sim signoff/reuna_trim.toml sdm_dc --corner tt

# LONG RUNS, outside CI, results recorded in doc/
# The transistor sine record at tt, hours of CPU
sine: setup netlists
	$(PYTHON) scripts/sine_record.py

# Each block's shortest bench at the corner crossings
crossings: setup netlists
	$(PYTHON) scripts/crossings.py

# The first integrator's offset, 40 mismatch samples at each corner
offset: setup netlists
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/long/offset.toml ota1_offset --corner $$corner --samples 40 -j 2 --out build/offset/$$corner || exit 1; \
	done

clean:
	rm -rf build
