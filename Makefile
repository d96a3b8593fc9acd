# mode-ladder: benches, tests and sign-off

CONFIG := signoff/mode_ladder.toml
CORNER ?= tt
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: all build rtl layout flow test switching bench signoff trim100 plots clean

all: build test

build: rtl layout

# the search core on the model, the model's level-sequence bench, compiled as the
# trim and model benches do, and the controller with the kit's functional model of
# its clock gate
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/search.vvp model/search_tb.sv model/mode_ladder_model.sv rtl/trim_search.sv
	iverilog -g2012 -o build/rtl/model.vvp model/model_tb.sv model/mode_ladder_model.sv
	verilator --lint-only -Wall rtl/trim_search.sv
	verilator --lint-only -Wall --top-module trim_controller -DFUNCTIONAL -DUNIT_DELAY= \
		rtl/trim_controller.sv rtl/trim_search.sv -v $(KIT_VERILOG)/primitives.v -v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/rtl/controller.vvp \
		rtl/trim_controller.sv rtl/trim_search.sv -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v

# the controller through ORFS into build/flow, as the flow bench runs it
flow:
	tclsh flow/flow.tcl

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

# 100 trim samples at tt and their record, about two hours with three runs at a time; the
# record is written whatever the run's verdict, and lists its failed samples
TRIM100 := signoff sim $(CONFIG) trim --corner tt --samples 100 -j 3 --out build/trim100
trim100:
	-$(TRIM100)
	tclsh benches/trim_record.tcl build/trim100 100 doc/trim-100-samples.md "$(TRIM100)" $$(git describe --always --dirty)

# Datasheet plots from switching runs at three corners and a bank sweep of cell a at each,
# drawn with matplotlib from a virtual environment outside the repository; CI draws none
PLOT_PYTHON ?= $(HOME)/venv-plots/bin/python
PLOT_CORNERS := tt ss_cold ff_hot
plots:
	for corner in $(PLOT_CORNERS); do signoff sim $(CONFIG) switching --corner $$corner --out build/plots/switching_$$corner || exit 1; done
	for corner in $(PLOT_CORNERS); do tclsh doc/plots/bank_sweep.tcl build/plots/switching_$$corner/spec/switching/$$corner doc/plots/bank_delay_$$corner.txt || exit 1; done
	$(PLOT_PYTHON) doc/plots/transitions.py doc/plots/transitions.png $(foreach corner,$(PLOT_CORNERS),build/plots/switching_$(corner)/spec/switching/$(corner))
	$(PLOT_PYTHON) doc/plots/bank_delay.py doc/plots/bank_delay.png $(foreach corner,$(PLOT_CORNERS),doc/plots/bank_delay_$(corner).txt)
	$(PLOT_PYTHON) doc/plots/skew_trim.py doc/trim-100-samples.md doc/plots/skew_trim.png
	klayout -zz -r layout/png.py -rd gds=build/gds/switch_core.gds -rd png=doc/switch_core.png

clean:
	rm -rf build
