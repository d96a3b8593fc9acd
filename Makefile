# mode-ladder: benches, tests and sign-off

CONFIG := signoff/mode_ladder.toml
CORNER ?= tt

.PHONY: all build rtl layout test switching bench signoff clean

all: build test

build: rtl layout

# the search core on the model, and the model's level-sequence bench, compiled as the
# trim and model benches do
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/search.vvp model/search_tb.sv model/mode_ladder_model.sv rtl/trim_search.sv
	iverilog -g2012 -o build/rtl/model.vvp model/model_tb.sv model/mode_ladder_model.sv
	verilator --lint-only -Wall rtl/trim_search.sv

# the drawn switch core; a script error leaves no GDS behind
layout:
	rm -f build/gds/switch_core.gds
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/switch_core.tcl </dev/null >build/gds/switch_core.log 2>&1
	test -s build/gds/switch_core.gds
	mkdir -p build/extracted
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl </dev/null >build/extracted/switch_core_flat.log 2>&1
	tclsh layout/merge_units.tcl build/extracted/switch_core_flat.spice cells/switch_core.spice build/extracted/switch_core_merged.spice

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
