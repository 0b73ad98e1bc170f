# Flip-around sample-and-hold

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

BENCHES ?=
CORNERS ?=

# Name the run that the datasheet plots read, its model bench folder and its label
RUN ?= build/signoff/sample_hold
MODEL ?= $(RUN)/spec
LABEL ?=

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Name the benches and corners of the schematic view
VIEW_BENCHES := function settle_200k settle_1m settle_2m bias loop_200k loop_2m noise noise_200k model
VIEW_CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: function test unit model layout extraction picture signoff bench block crossings plots views clean

# Run the function bench at the typical corner on the drawn core, about 4 minutes
function: extraction
	@echo "make: running the function bench at tt, about 4 minutes, its figures print at the end"
	signoff sim signoff/sample_hold.toml function --corner tt

# Run the project's own tests, draw and extract the core, and run the sign-off, about 30 minutes
test: unit extraction signoff

# Draw the OTA core with Magic, about 2 seconds
# Magic echoes every box it paints, so its output goes to a log and only the script's own
# lines are printed.
layout:
	@mkdir -p build/layout
	@echo "make: drawing sh_core with Magic, log in build/layout/sh_core.log"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/sh_core.tcl > build/layout/sh_core.log 2>&1 \
		|| { tail -20 build/layout/sh_core.log; exit 1; }
	@grep "^layout:" build/layout/sh_core.log

# Extract the drawn core and merge its parallel fingers, about 5 seconds
extraction: layout
	signoff extract layout/extraction.toml sh_core
	tclsh scripts/merge_fingers.tcl build/extracted/sh_core.spice build/extracted/sh_core_merged.spice

# Draw the layout picture for the README
picture: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/sh_core.gds doc/sh_core_layout.png

unit: model
	tclsh tests/all.tcl

# Build and run the model's bench in Verilator and in Icarus Verilog, about 70 seconds
# Verilator's compiler lines go to a log, which is printed only when the build fails.
model:
	@mkdir -p build/model/verilator build/model/icarus
	@echo "make: building and running the model bench in Verilator and Icarus Verilog, about 70 seconds, Verilator log in build/model/verilator/build.log"
	@verilator --binary --timing -j 1 --Mdir build/model/verilator --top-module sh_model_tb -o sh_model_tb \
		model/sh_model.sv model/sh_model_tb.sv > build/model/verilator/build.log 2>&1 \
		|| { tail -20 build/model/verilator/build.log; exit 1; }
	@echo "make: running the model bench in Verilator"
	@build/model/verilator/sh_model_tb
	@echo "make: building model/sh_model_tb.sv with Icarus Verilog"
	@iverilog -g2012 -o build/model/icarus/sh_model_tb.vvp -s sh_model_tb model/sh_model.sv model/sh_model_tb.sv
	@echo "make: running the model bench in Icarus Verilog"
	@vvp -n build/model/icarus/sh_model_tb.vvp

# Run the sign-off on each configuration, about 25 minutes on eight cores
signoff:
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config, about 20 minutes on eight cores for sample_hold and 20 seconds for core, its verdict prints when every bench has run"; \
		signoff run $$config || exit 1; \
	done

# Run one sign-off bench at one corner, for example make bench BENCH=settle_2m CORNER=ss_hot
# The whole-circuit benches take 2 to 6 minutes at a corner, the model bench about a minute.
bench: extraction
	@echo "make: running $(BENCH) at $(CORNER), 2 to 6 minutes for a whole-circuit bench and about a minute for the model, its figures print at the end"
	signoff sim signoff/sample_hold.toml $(BENCH) --corner $(CORNER)

# Run every bench at the four corners on the schematic core, without mismatch samples, for the datasheet
# About 25 minutes on four cores, an estimate from the CI run times of its benches.
# Each run goes to build/views/schematic/BENCH_CORNER. A run whose rows miss is reported and kept.
views:
	@mkdir -p build/views/schematic
	@echo "make: running $(words $(VIEW_BENCHES)) benches at $(words $(VIEW_CORNERS)) corners on the schematic core, four at a time, about 25 minutes"
	@for bench in $(VIEW_BENCHES); do for corner in $(VIEW_CORNERS); do echo "$$bench $$corner"; done; done | \
		xargs -P 4 -n 2 sh -c 'echo "make: $$0 at $$1 on the schematic core"; \
			rm -rf build/views/schematic/$$0_$$1; \
			signoff sim signoff/sample_hold.toml $$0 --corner $$1 --schematic --samples 0 --out build/views/schematic/$$0_$$1 \
				> build/views/schematic/$$0_$$1.log 2>&1 || echo "make: $$0 at $$1 ended non-zero, see build/views/schematic/$$0_$$1.log"'

# Run one bench of the crossings configuration, for example make block DECK=benches/blocks/clkgen.sp CORNER=ff_cold_low
block:
	signoff sim benches/crossings.toml $(basename $(notdir $(DECK))) --corner $(CORNER)

# Run the block benches at the crossed corners and write doc/crossings.rst
# Narrow a rerun with BENCHES="clkgen scref" or CORNERS="ff_hot_low".
crossings:
	tclsh scripts/crossings.tcl -benches "$(BENCHES)" -corners "$(CORNERS)"

# Draw the datasheet plots into doc/ from a sign-off run and two loop runs at tt, about 15 seconds
# Point it at another run with RUN, MODEL and LABEL, where an empty MODEL skips the spectrum, for example
# make plots RUN=../clean-ci/build/signoff/sample_hold MODEL= LABEL="CI run of 3de0c39, extracted core"
plots:
	@gnuplot -e "set terminal pngcairo" > /dev/null 2>&1 || \
		{ echo "make: gnuplot with its pngcairo terminal is not installed, install the Debian package gnuplot-nox"; exit 1; }
	@$(MAKE) --no-print-directory extraction
	tclsh scripts/datasheet_plots.tcl $(RUN) $(if $(MODEL),-model $(MODEL)) $(if $(LABEL),-label "$(LABEL)")

clean:
	rm -rf build spec
