# growrange-column

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := col_sink ota sc_net bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := column noise hcg_linearity lcg_linearity settle offset stability overload headroom
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/column.toml
PYTHON ?= python3

.PHONY: all netlist typ test corners mc signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem can exit 0 with no netlist, so the .subckt line is checked
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) -o $(@D) -N $*.spice.tmp $<
	grep -q '^\.subckt $* ' $(@D)/$*.spice.tmp
	mv $(@D)/$*.spice.tmp $@

# whole column at 3.3 V and 27 C
typ: netlist
	signoff sim $(CONFIG) column --corner tt

test:
	$(PYTHON) -m pytest -q tests

# every bench at every corner of the specification, recorded in runs/corners/
corners: netlist
	@mkdir -p runs/corners
	@set -e; for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench > runs/corners/$$bench.txt 2>&1 || status=1; \
	  cp build/signoff/column.sim.$$bench/spec/table.md runs/corners/$$bench.md; \
	done; exit $${status:-0}

# offset over 300 fixed-seed mismatch samples at typical, recorded in runs/mc/
mc: netlist
	@mkdir -p runs/mc
	signoff sim $(CONFIG) offset --corner tt --samples 300 > runs/mc/offset.txt 2>&1
	cp build/signoff/column.sim.offset/spec/table.md runs/mc/offset.md

signoff: netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
