# Schematic netlists and bench decks, included by the top Makefile

XSCHEM_CELLS := $(basename $(notdir $(filter-out xschem/tb_%,$(wildcard xschem/*.sch))))
XSCHEM_BENCHES := $(basename $(notdir $(wildcard xschem/tb_*.sch)))
XSCHEM_SOURCES := xschem/xschemrc $(wildcard xschem/*.sch xschem/*.sym)

XSCHEM_RUN = $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc

# One xschem run, with extra Tcl in $(1). Only the last --tcl counts, so
# everything goes into one. Undo is kept in memory because runs that start in
# the same second can fail otherwise. With a fresh HOME xschem can exit 1
# without a netlist unless ~/.xschem exists, and after a missing symbol it
# exits 0 with a placeholder line, so both are checked here. A cell's netlist
# must also have the cell as its top subcircuit.
define xschem_netlist
	mkdir -p $(@D) "$$HOME/.xschem"
	rm -f $@
	$(XSCHEM_RUN) --tcl '$(1)set undo_type memory' -o $(@D) -N $(@F) $< > $@.log 2>&1 \
	  || { cat $@.log; rm -f $@; exit 1; }
	@test -s $@ || { cat $@.log; echo "xschem wrote no $@" >&2; exit 1; }
	@! grep -q "IS MISSING" $@ || { grep "IS MISSING" $@ >&2; rm -f $@; exit 1; }
endef

netlist: $(XSCHEM_CELLS:%=build/netlist/%.spice)

# Every mirror's testbenches are typed out from xschem/templates; the copies are committed
benches: $(PYTHON)
	$(PYTHON) -m satprim.benches

# mirror_fg's trapped charge per corner, solved on the schematic netlists, then the copies again
trapped-charge: $(PYTHON) netlist bench
	$(PYTHON) -m satprim.analysis.trapped_charge
	$(PYTHON) -m satprim.benches

bench: $(XSCHEM_BENCHES:%=build/bench/%.spice)

build/netlist/%.spice: xschem/%.sch $(XSCHEM_SOURCES)
	$(call xschem_netlist,set top_is_subckt 1; )
	@grep -q "^\.subckt $* " $@ || { echo "$@ does not start a .subckt $*" >&2; rm -f $@; exit 1; }

build/bench/%.spice: xschem/%.sch $(XSCHEM_SOURCES)
	$(call xschem_netlist,)
