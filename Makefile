# mode-ladder: benches, tests and sign-off

CONFIG := signoff/mode_ladder.toml
CORNER ?= tt

.PHONY: all build rtl layout test switching bench signoff clean

all: build test

build: rtl layout

# the search core and its model bench, compiled as the trim bench does
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/search.vvp model/search_tb.sv model/mode_ladder_model.sv rtl/trim_search.sv
	verilator --lint-only -Wall rtl/trim_search.sv

# the drawn switch core, its extraction and its LEF; a script error leaves no GDS or LEF behind
layout:
	rm -f build/gds/switch_core.gds
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/switch_core.tcl </dev/null >build/gds/switch_core.log 2>&1
	test -s build/gds/switch_core.gds
	mkdir -p build/extracted
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl </dev/null >build/extracted/switch_core_flat.log 2>&1
	tclsh layout/merge_units.tcl build/extracted/switch_core_flat.spice cells/switch_core.spice build/extracted/switch_core_merged.spice
	rm -f build/lef/switch_core.lef
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl </dev/null >build/lef/switch_core.log 2>&1
	test -s build/lef/switch_core.lef

test:
	tclsh tests/run.tcl

# the main job: the switching bench of both cells at one corner
switching:
	signoff sim $(CONFIG) switching --corner $(CORNER)

# any one bench: make bench BENCH=drop CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
