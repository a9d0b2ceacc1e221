# RUDBIQ build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias dda cdta1 cdta2 trim calfe ladder cmp levelup leveldown dvddgood
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES))) build/netlist/mcore.spice
CONFIG := signoff/rudbiq.toml
BENCH ?= function
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlist layout layout-png logic sim test signoff crossings model-params model-test sweep twotone plots blockers clean

all: netlist layout logic
	signoff sim $(CONFIG) function --corner tt

netlist: $(NETLISTS)

# xschem runs one after another; several at once can cut a netlist short
.NOTPARALLEL:

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1; set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

cells/divider.spice: cells/divider.py
	$(PYTHON) cells/divider.py

# the regular cells are typed out by their scripts; the other leaf sheets are drawn
.PHONY: schematics
schematics:
	$(PYTHON) cells/trim.py
	$(PYTHON) cells/divider.py

# mcore is the drawn leaf, so its netlist carries cdta1 and the divider
build/netlist/mcore.spice: netlist/mcore.spice build/netlist/cdta1.spice cells/divider.spice
	cat $^ > $@

# the drawn core, in KLayout with the kit's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_SCRIPTS := layout/kit.py layout/cdta1.py layout/divider.py layout/mcore.py cells/rppd.py cells/divider.py

layout: build/layout/mcore.gds

build/layout/mcore.gds: $(LAYOUT_SCRIPTS)
	@mkdir -p build/layout
	$(KLAYOUT) -rd out=$@ -r layout/mcore.py

# picture of the core for the docs, committed
layout-png: build/layout/mcore.gds layout/png.py
	$(KLAYOUT) -rd gds=$< -rd out=doc/mcore_layout.png -r layout/png.py

# the calibration logic's image for ngspice's d_cosim
logic:
	$(MAKE) -C logic cosim

sim: netlist layout logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout logic
	signoff run $(CONFIG)
	signoff run signoff/mcore.toml

# the model: its parameters come from the model bench of a sign-off run, or of model-params
MODEL_CORNER ?= slow
MODEL_PARAMS ?= build/signoff/rudbiq/spec/model/$(MODEL_CORNER)

model-params: netlist layout
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --samples 0 --out build/model

model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/rudbiq_tb.vvp model/rudbiq.sv model/rudbiq_tb.sv
	vvp -n build/model/rudbiq_tb.vvp | tee build/model/rudbiq_tb.log
	@grep -qx PASS build/model/rudbiq_tb.log

sweep:
	$(PYTHON) scripts/sweep.py $(MODEL_PARAMS) --out doc/sweep.csv --png doc/sweep.png

twotone:
	$(PYTHON) scripts/twotone.py $(MODEL_PARAMS) --out doc/twotone.csv --png doc/twotone.png

# datasheet figures from the folders of the last sign-off run
plots: doc/sweep.csv
	$(PYTHON) scripts/plots.py --signoff build/signoff/rudbiq/spec --sweep doc/sweep.csv --out doc

# out-of-band blockers on the transistors, a record too long for CI
blockers: netlist layout
	signoff sim signoff/records/rudbiq_records.toml blockers --corner $(MODEL_CORNER) --samples 0 \
	  --at level=0.1,0.3 --out build/blockers

# shortest testbenches at the crossings of the ranges, once outside CI
CROSSINGS := slow_hot fast_hot_low fast_mos_slow_passives slow_mos_fast_passives fast_mos_cold
CROSSING_BENCHES := stab_dda stab_mult stab_input cdta2_yn stab_loop cmul trim startup psrr

crossings: netlist layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings/rudbiq_crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	    --samples 0 --out build/crossings/$$corner | grep -v '^row\|^Not a sign-off'; \
	done | tee build/crossings/summary.txt

clean:
	rm -rf build spec
