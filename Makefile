# growrange-column

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := col_sink ota sc_net bias
STRIP_CELLS := col_sink sc_net ota
LAYOUT_CELLS := $(CELLS)
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/gr_column.spice build/netlist/gr_column_tile.spice \
	build/netlist/gr_column_held.spice build/netlist/gr_column_tile_held.spice build/netlist/gr_array.spice
BENCHES := column noise row_noise hcg_linearity lcg_linearity settle offset stability overload headroom bias_dc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/column.toml
# benches that probe a net inside a cell of the strip by its extracted name
STRIP_ONLY := overload
CROSSINGS := ff_hot_low ss_cold_high fs_hot fs_cold sf_hot sf_cold ss_bcs ff_wcs
CROSSING_BENCHES := col_sink_dc bias_dc ota_loop sc_net_lcg column settle stability headroom
comma := ,
empty :=
space := $(empty) $(empty)
# reference current into the bias block, for settling and power
IREF_POINTS := 0.8u,1u,1.2u
# bench:corner of every curve that the datasheet plots
CURVES := settle:ss_hot stability:tt hcg_linearity:tt lcg_linearity:tt lcg_linearity:ss_cold column:tt
TYP_RUN := build/signoff/column.sim.column/spec/column/tt
PYTHON ?= python3
# simulations at once in the typical, mismatch, curve and sign-off runs
JOBS ?= 2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT := QT_QPA_PLATFORM=offscreen KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -z -nc -rx

.PHONY: all netlist typ test corners crossings schematic mc model model-fault signoff layout cells array-layout pex curves \
	array datasheet clean

all: netlist

netlist: $(NETLISTS)

# xschem can exit 0 with no netlist, so the .subckt line is checked
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D)
	$(XSCHEM) -o $(@D) -N $*.spice.tmp $<
	grep -q '^\.subckt $* ' $(@D)/$*.spice.tmp
	mv $(@D)/$*.spice.tmp $@

# the strip and the tile above the leaf cells, for their layout match
build/netlist/gr_column.spice: spice/gr_column.spice $(STRIP_CELLS:%=build/netlist/%.spice)
	cat $^ > $@

build/netlist/gr_column_held.spice: spice/gr_column_held.spice $(STRIP_CELLS:%=build/netlist/%.spice)
	cat $^ > $@

build/netlist/gr_column_tile.spice: spice/gr_column_tile.spice
	@mkdir -p $(@D)
	cp $< $@

build/netlist/gr_column_tile_held.spice: spice/gr_column_tile_held.spice
	@mkdir -p $(@D)
	cp $< $@

build/netlist/gr_array.spice: spice/gr_array.spice build/netlist/gr_column.spice build/netlist/bias.spice
	cat $^ > $@

# whole column at 3.3 V and 27 C, and its waveforms in build/typ.png
typ: netlist layout
	signoff sim $(CONFIG) column --corner tt --samples 0 -j $(JOBS)
	$(PYTHON) doc/datasheet.py --typ $(TYP_RUN) build/typ.png

test:
	$(PYTHON) -m pytest -q tests

# every bench at every corner of the specification, recorded in runs/corners/, settling and power
# against the reference current in runs/corners/, then the crossings; failures are recorded too and
# fail the target at the end
corners: netlist layout
	@mkdir -p runs/corners
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench > runs/corners/$$bench.txt 2>&1 || status=1; \
	  cp build/signoff/column.sim.$$bench/spec/table.md runs/corners/$$bench.md; \
	done; \
	signoff sim $(CONFIG) settle --samples 0 --at iref=$(IREF_POINTS) > runs/corners/settle_iref.txt 2>&1 || status=1; \
	cp build/signoff/column.sim.settle/spec/table.md runs/corners/settle_iref.md; \
	signoff sim $(CONFIG) column --corner tt --samples 0 --at iref=$(IREF_POINTS) > runs/corners/power_iref.txt 2>&1 || status=1; \
	cp build/signoff/column.sim.column/spec/table.md runs/corners/power_iref.md; \
	for curve in $(CURVES); do \
	  $(PYTHON) -m measure.curves --target corners $${curve%%:*} $${curve##*:} || status=1; \
	done; \
	$(MAKE) --no-print-directory crossings || status=1; \
	exit $${status:-0}

# each block's shortest bench and the column, settle, stability and headroom benches at the
# crossings of the ranges, all crossings of a bench in one run of JOBS simulations, recorded in
# runs/crossings/ with a table of their figures; failures are recorded too and fail the target
# at the end
crossings: netlist layout
	@mkdir -p runs/crossings
	@commit="$$(git rev-parse --short HEAD)"; \
	git status --porcelain --untracked-files=no -- . ':(exclude)runs' | grep -q . && commit="$$commit with changes"; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim runs/crossings/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	    --samples 0 -j $(JOBS) > runs/crossings/$$bench.txt 2>&1 || status=1; \
	done; \
	$(PYTHON) -m measure.crossings runs/crossings $(CROSSING_BENCHES) --corners $(subst $(space),$(comma),$(CROSSINGS)) \
	  --commit "$$commit" || status=1; \
	exit $${status:-0}

# the shared bias across the array: streaking, the wake from power-up and standby with its wake
# at every corner, recorded in runs/array/
array: netlist layout
	@mkdir -p runs/array
	@for bench in streak wake standby; do \
	  signoff sim $(CONFIG) $$bench --samples 0 -j $(JOBS) > runs/array/$$bench.txt 2>&1 || status=1; \
	done; exit $${status:-0}

# only the runs that the datasheet's curves need, each at its corner, recorded in runs/curves/
curves: netlist layout
	@mkdir -p runs/curves
	@for curve in $(CURVES); do \
	  bench=$${curve%%:*}; corner=$${curve##*:}; \
	  signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 -j $(JOBS) > build/curves.$$bench.$$corner.txt 2>&1 \
	    || { tail -5 build/curves.$$bench.$$corner.txt; status=1; continue; }; \
	  $(PYTHON) -m measure.curves --target curves $$bench $$corner || status=1; \
	done; exit $${status:-0}

# every bench but those of STRIP_ONLY at every corner with every cell as a schematic, recorded in
# runs/schematic/ for the comparison with the extracted core
schematic: netlist
	@mkdir -p runs/schematic
	@for bench in $(filter-out $(STRIP_ONLY),$(BENCHES)); do \
	  signoff sim $(CONFIG) $$bench --schematic > runs/schematic/$$bench.txt 2>&1 || status=1; \
	  cp build/signoff/column.sim.$$bench/spec/table.md runs/schematic/$$bench.md; \
	done; exit $${status:-0}

# offset over 300 fixed-seed mismatch samples at typical, recorded in runs/mc/ with each sample's offset
mc: netlist layout
	@mkdir -p runs/mc
	signoff sim $(CONFIG) offset --corner tt --samples 300 -j $(JOBS) > runs/mc/offset.txt 2>&1
	cp build/signoff/column.sim.offset/spec/table.md runs/mc/offset.md
	$(PYTHON) -m measure.curves --target mc offset 300

# the model at every corner, recorded in runs/model/ with the curves at tt and the model beside
# the transistors' records in runs/corners/; failures are recorded too and fail the target at the end
MODEL_RUN := build/signoff/column.sim.model/spec
model: netlist layout
	@mkdir -p runs/model
	@signoff sim $(CONFIG) model > runs/model/model.txt 2>&1 || status=1; \
	cp $(MODEL_RUN)/table.md runs/model/model.md || status=1; \
	cp $(MODEL_RUN)/model/tt/model_hcg.csv $(MODEL_RUN)/model/tt/model_lcg.csv runs/model/ || status=1; \
	$(PYTHON) -m model.comparison runs/model/model.txt runs/corners runs/model/comparison.md || status=1; \
	exit $${status:-0}

# the model at tt on the committed tree and on a copy with the fault that moves its HCG gain,
# recorded in runs/model/fault.md
MODEL_FAULT := tests/faults/cs_unit_on_cf_both_views.patch
model-fault: netlist layout
	@mkdir -p runs/model
	rm -rf build/fault && mkdir -p build/fault/copy
	git archive HEAD | tar -x -C build/fault/copy
	patch -d build/fault/copy -p1 < $(MODEL_FAULT)
	$(MAKE) -C build/fault/copy netlist layout > build/fault/build.log 2>&1
	signoff sim $(CONFIG) model --corner tt > build/fault/before.txt 2>&1
	cd build/fault/copy && signoff sim signoff/column.toml model --corner tt > ../after.txt 2>&1
	$(PYTHON) -m model.comparison fault build/fault/before.txt build/fault/after.txt $(MODEL_FAULT) runs/model/fault.md

# each configuration's spec table, values and verdict are recorded in runs/signoff/
signoff: netlist layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config -j $(JOBS) 2>&1; echo $$? > build/signoff.$$name.rc; } | tee build/signoff.$$name.txt; \
	  [ "$$(cat build/signoff.$$name.rc)" = 0 ] || status=1; \
	  $(PYTHON) -m measure.curves --target signoff signoff $$name build/signoff.$$name.txt || status=1; \
	done; exit $${status:-0}

# every drawn cell, the strip of three, the tile of three strips, the end caps with the strip
# and the tile held between them, and the array, with their sizes, the array's pins and the
# pictures; Magic reads no input, so that a script error cannot hang make, and a script that
# stops early writes no GDS
layout: cells build/layout/gr_array.gds doc/array_end.png
	@mkdir -p runs/layout
	grep -h -E '^[a-z_]+: width' \
	  $(addprefix build/layout/,$(addsuffix .log,$(LAYOUT_CELLS) gr_column gr_column_held gr_array)) \
	  > runs/layout/sizes.txt
	cat runs/layout/sizes.txt
	$(PYTHON) doc/datasheet.py --pins build/layout/gr_array.lef runs/layout/gr_array_pins.txt

# every cell but the array of 160 strips, which takes about two minutes to draw; the planted
# faults rebuild only these
cells: $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/gr_column.gds build/layout/gr_column_tile.gds \
	build/layout/gr_column_held.gds build/layout/gr_column_tile_held.gds doc/strip.png doc/tile.png

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@ || { grep -i -B2 -A2 error build/layout/$*.log | tail -20; exit 1; }

# the strip's script also draws the tile of three strips
build/layout/gr_column.gds: $(STRIP_CELLS:%=build/layout/%.gds)
build/layout/gr_column_tile.gds: build/layout/gr_column.gds
	test -s $@

# the caps' script also draws the strip between them
build/layout/gr_column_held.gds: build/layout/gr_column.gds
build/layout/gr_cap_left.gds build/layout/gr_cap_right.gds build/layout/gr_column_tile_held.gds: \
	build/layout/gr_column_held.gds
	test -s $@

doc/strip.png: build/layout/gr_column.gds layout/picture.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -rd fold=6 -r layout/picture.py

doc/tile.png: build/layout/gr_column_tile.gds layout/picture.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -rd fold=6 -r layout/picture.py

# the array's left end: the bias block, the end cap and the first strips
build/layout/gr_array.gds: build/layout/gr_column_held.gds build/layout/bias.gds
doc/array_end.png: build/layout/gr_array.gds layout/picture.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -rd clip=0,0,250,700 -r layout/picture.py

# DRC, LVS and LEF of the whole array, recorded in runs/layout/gr_array.txt; they take about
# 5 minutes on two cores and 8 on one, so the array's configuration is kept out of signoff/,
# which CI runs whole
array-layout: netlist layout
	@{ signoff run runs/layout/gr_array.toml --only drc,lvs,lef -j $(JOBS) 2>&1; echo $$? > build/array-layout.rc; } \
	  | tee runs/layout/gr_array.txt
	@[ "$$(cat build/array-layout.rc)" = 0 ]

# layout against schematic for every drawn cell but the array, the extracted netlists in
# build/extracted/, and in runs/layout/tile_coupling.txt the tile's neighbour coupling with
# inn's and out's load in the strip between the end caps and alone against the tile's middle
pex: layout netlist
	signoff extract signoff/ota.toml ota
	signoff extract signoff/sc_net.toml sc_net
	signoff extract signoff/col_sink.toml col_sink
	signoff extract signoff/bias.toml bias
	signoff extract signoff/gr_column.toml gr_column gr_column_tile gr_column_held gr_column_tile_held
	@mkdir -p runs/layout
	$(PYTHON) -m measure.coupling build/extracted/gr_column_tile.spice --held build/extracted/gr_column_held.spice \
	  --alone build/extracted/gr_column.spice | tee runs/layout/tile_coupling.txt

# the datasheet from the records in runs/ alone
datasheet:
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
