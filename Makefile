CELLS := bias bootsw clkgen comp ota1 ota2 trimdac
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

# Drawn cells: each has a Magic script layout/CELL.tcl and its own analog configuration
# (layout/draw.tcl holds the drawing helpers that the scripts share)
DRAWN := $(filter-out draw,$(sort $(basename $(notdir $(wildcard layout/*.tcl)))))

LVS := $(CELLS:%=build/lvs/%.spice)
# Drawn cells are simulated from their extracted layouts (make extracted), so they have no wire-load netlist
SIM := $(filter-out $(DRAWN:%=build/sim/%.spice),$(CELLS:%=build/sim/%.spice))

.PHONY: all netlists setup test check convert sine sine-split flow power area plots crossings offset drift clean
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
# The decimation filter's and the drawn cells' configurations run beside the modulator's. The
# filter's flow and the modulator's transistor decks set CI's time.
SIGNOFF_RUN ?= signoff run
BESIDE := decim $(DRAWN)
check: setup
	$(MAKE) test
	$(MAKE) extracted
	@mkdir -p build/check; status=0; pids=""; \
	for name in $(BESIDE); do \
	  $(SIGNOFF_RUN) signoff/$$name.toml > build/check/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF_RUN) signoff/reuna_trim.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $(BESIDE); do cat build/check/$$name.log; done; \
	exit $$status

# The transistor modulator converting +0.25 V at one corner (CORNER=tt unless given), or with
# CAL high at trim codes 0 and 63 (BENCH=sdm_cal)
convert: setup netlists extracted
	signoff sim signoff/long/convert.toml $(or $(BENCH),sdm_dc) --corner $(or $(CORNER),tt) \
	  --out build/convert/$(or $(BENCH),sdm_dc)_$(or $(CORNER),tt)

# LONG RUNS, outside CI, results recorded in doc/
# The transistor sine record at tt, hours of CPU. A stopped run goes on from its last
# checkpoint (build/sine_state) when started again.
sine: setup netlists extracted
	$(PYTHON) scripts/sine_record.py

# The calibration logic and the decimation filter through the kit's OpenROAD flow, into
# build/cal_ctrl_flow and build/decim_flow
flow: setup
	$(PYTHON) -m reuna.flow cal_ctrl
	$(PYTHON) -m reuna.flow decim

# Supply power of each block of the modulator at one corner (CORNER=tt unless given)
power: setup netlists extracted
	signoff sim signoff/long/power.toml sdm_power --corner $(or $(CORNER),tt) \
	  --out build/power_$(or $(CORNER),tt) -j 1

# Estimated area of each block from its schematic, set against the drawn ota1
area: netlists extracted
	$(PYTHON) scripts/area_estimate.py

# The datasheet's plots, each from its own run at tt under build/datasheet
plots: setup netlists extracted
	signoff sim signoff/reuna_trim.toml model_sndr --corner tt -j 2 --out build/datasheet/model_sndr_tt
	signoff sim signoff/reuna_trim.toml model_offset --corner tt --samples 40 -j 2 --out build/datasheet/model_offset_tt
	signoff sim signoff/reuna_trim.toml trim_sweep --corner tt -j 1 --out build/datasheet/trim_sweep_tt
	signoff sim signoff/reuna_trim.toml ota1_ac --corner tt -j 1 --out build/datasheet/ota1_ac_tt
	signoff sim signoff/ota1.toml ota1_settle --corner tt -j 1 --out build/datasheet/ota1_settle_tt
	$(PYTHON) scripts/datasheet_plots.py

# 64 clocks run whole and as two segments, to show that a restart keeps the bits
sine-split: setup netlists extracted
	signoff sim signoff/long/sine.toml sine_split --corner tt --out build/sine_split -j 1

# Each block's shortest bench at the corner crossings
crossings: setup netlists extracted
	$(PYTHON) scripts/crossings.py

# The first integrator's offset, 40 mismatch samples at each corner
offset: setup netlists extracted
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/long/offset.toml ota1_offset --corner $$corner --samples 40 -j 2 --out build/offset/$$corner || exit 1; \
	done

# Residual offset at -40 C and 85 C of parts calibrated at 27 C, on the model
drift: setup netlists extracted
	signoff sim signoff/long/drift.toml model_drift --corner tt --samples 4 -j 2 --out build/drift

clean:
	rm -rf build

# LAYOUT OF THE DRAWN CELLS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout extracted layout-png

layout: $(DRAWN:%=build/layout/%.gds)

extracted: $(DRAWN:%=build/extracted/%_folded.spice)

# Magic reads its script from stdin after an error, so stdin is closed to end it
build/layout/%.gds: layout/%.tcl layout/extblock.py FORCE
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "Magic wrote no layout for $*"; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# Magic's own extraction (no project netlist), then one device per finger group
build/extracted/%_folded.spice: build/layout/%.gds build/lvs/%.spice FORCE
	signoff extract signoff/$*.toml $* -D folded= --out build/signoff/extract_$*
	$(PYTHON) scripts/fold_extracted.py build/extracted/$*.spice $@

FORCE:

layout-png: layout
	for cell in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# SIMULATION SPEED
.PHONY: speed

# sdm_dc at tt for 40 clocks, commit b6031db against the work tree, run side by side
speed: setup
	bash scripts/speed.sh b6031db 40

# Newton trace: a wrapper around the kit's PSP103 library that writes every Newton iteration
# from a given time on (scripts/newton_trace.c, read by scripts/newton_trace.py)
build/newton_trace.osdi: scripts/newton_trace.c
	mkdir -p build
	gcc -O2 -Wall -shared -fPIC -o $@ $< -ldl
