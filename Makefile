# RUDBIQ build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bias dda cdta1 cdta2 trim
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES))) build/netlist/mcore.spice
CONFIG := signoff/rudbiq.toml
BENCH ?= function
CORNER ?= tt
PYTHON ?= python3

.PHONY: all netlist sim test signoff crossings clean

all: netlist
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

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

# shortest testbenches at the crossings of the ranges, once outside CI
CROSSINGS := slow_hot fast_hot_low fast_mos_slow_passives slow_mos_fast_passives fast_mos_cold
CROSSING_BENCHES := stab_dda stab_mult stab_input cdta2_yn stab_loop cmul trim startup psrr

crossings: netlist
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings/rudbiq_crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	    --samples 0 --out build/crossings/$$corner | grep -v '^row\|^Not a sign-off'; \
	done | tee build/crossings/summary.txt

clean:
	rm -rf build spec
