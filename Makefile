#------------------------------------------------------------------------------
# Makefile  Build, test and sign-off of the Gruvic converter
#------------------------------------------------------------------------------
PYTHON  ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
FLOW_HOME ?= /opt/orfs/flow

RTL     := rtl/gruvic_sequence_pkg.sv rtl/gruvic_control.sv rtl/gruvic_sar.sv
COSIM   := build/cosim/gruvic_cosim.so
MODEL_SV := rtl/gruvic_sequence_pkg.sv $(wildcard model/gruvic_model_*.sv) model/gruvic_model.sv
MODEL   := build/model/gruvic_model
STAMP   := build/python.stamp

.PHONY: all cosim model layout lint test converter crossed reference settings signoff logic logic-reset logic-bench flow flow-picture pictures model-plots clean

all: cosim model

#------------------------------------------------------------------------------
# Python tools
#------------------------------------------------------------------------------
$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

#------------------------------------------------------------------------------
# Control logic for ngspice
#------------------------------------------------------------------------------
# vlnggen sorts the output vectors by storage width before it maps them onto
# the bench's nodes, so the build stops unless they kept the declared order.
$(COSIM): benches/gruvic_cosim.v $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) vlnggen $(addprefix ../../,$^) > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	grep -o 'pins_[a-z]*' build/cosim/gruvic_cosim_obj_dir/outputs.h | tr '\n' ' ' | grep -qx 'pins_a pins_b pins_code '
	test -f $@

cosim: $(COSIM)

#------------------------------------------------------------------------------
# Converter model
#------------------------------------------------------------------------------
$(MODEL): $(MODEL_SV)
	rm -rf build/model && mkdir -p build/model
	verilator --binary -O3 -Wall -Wno-DECLFILENAME --top-module gruvic_model \
	    --Mdir build/model/obj_dir -o ../gruvic_model $(MODEL_SV) > build/model/verilator.log 2>&1 \
	    || (cat build/model/verilator.log; false)
	test -x $@

model: $(MODEL)

# Datasheet plots from the model, with the block parameters of one model run
# (by default the nominal run at typical of gruvic_model_check.toml).
MODEL_PARAMS ?= build/signoff/gruvic_model_check/spec/model/typ/params.json

model-plots: $(MODEL) $(STAMP)
	test -f $(MODEL_PARAMS) || { echo "no model run: $(MODEL_PARAMS)"; exit 1; }
	$(PYTHON) -m gruvic.model_plots $(MODEL_PARAMS) doc/plots

lint:
	verilator --lint-only -Wall --top-module gruvic_control $(RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module gruvic_model $(MODEL_SV)

# Reset test in Icarus; prints reset_unknown_bits and early_valid_codes.
logic-reset: $(RTL) tb/gruvic_control_reset_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o build/logic/reset.vvp tb/gruvic_control_reset_tb.sv $(RTL)
	vvp -n build/logic/reset.vvp

# Self-checking bench around the model in Verilator; prints failures.
BENCH_SV := tb/gruvic_control_tb.sv $(RTL) model/gruvic_model_noise.sv model/gruvic_model_sequence.sv \
            model/gruvic_model_channel.sv

logic-bench: $(BENCH_SV) tests/cases/logic_bench.args
	rm -rf build/logic/bench && mkdir -p build/logic/bench
	verilator --binary --timing -O2 --top-module gruvic_control_tb --Mdir build/logic/bench \
	    -o gruvic_control_tb $(BENCH_SV) > build/logic/bench.log 2>&1 || (cat build/logic/bench.log; false)
	build/logic/bench/gruvic_control_tb $$(grep -v '^#' tests/cases/logic_bench.args)

logic: logic-reset logic-bench

#------------------------------------------------------------------------------
# Control logic through the stock flow
#------------------------------------------------------------------------------
ROUTED := build/flow/results/ihp-sg13g2/gruvic_control/base/6_final.gds
# Metal1 to Metal5, TopMetal1 and 2, and the block's boundary
ROUTED_LAYERS := 8/0 10/0 30/0 50/0 67/0 126/0 134/0 189/0

# Prints worst_slack_ns and route_violations; the work is kept in build/flow.
flow:
	flow/run

flow-picture:
	test -f $(ROUTED) || { echo "no routed block: run make flow first"; exit 1; }
	$(KLAYOUT_PYTHON) layout/picture.py $(ROUTED) $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp \
	    doc/plots/gruvic_control_routed.png $(ROUTED_LAYERS)

#------------------------------------------------------------------------------
# Drawn cells
#------------------------------------------------------------------------------
# The kit's PCell library writes a fixed temporary file, so the scripts run
# one at a time.
DRAWN := $(patsubst layout/%.py,%,$(filter-out layout/kit.py,$(wildcard layout/gruvic_*.py)))
GDS   := $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	flock build/gds/.pcells $(KLAYOUT_PYTHON) layout/$*.py $@

# The chopper and the sampler are simulated from Magic's extraction with the
# fingers of each device joined, which their configurations name.
JOINED := $(patsubst %,build/merged/gruvic_%.spice,chopper sampler)

build/merged/%.spice: build/gds/%.gds gruvic/fingers.py
	$(SIGNOFF) extract -D joined= signoff/$*.toml $* --to build/merged/magic
	$(PYTHON) -m gruvic.fingers build/merged/magic/$*.spice $@

layout: $(GDS) $(JOINED)

# Pictures of the drawn cells for the documents, committed under doc/plots.
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

pictures: $(GDS)
	for cell in $(DRAWN); do \
	    $(KLAYOUT_PYTHON) layout/picture.py build/gds/$$cell.gds $(LYP) doc/plots/$${cell}_layout.png || exit 1; \
	done

#------------------------------------------------------------------------------
# Tests and runs
#------------------------------------------------------------------------------
test: $(STAMP) lint $(MODEL)
	$(PYTHON) -m pytest -q tests

# Main job: the whole converter at typical, with a plot of its codes.
# Rows are judged by signoff run; this job fails only when the run itself
# gives no figures, because signoff sim exits non-zero for an unmet row.
converter: $(STAMP) $(COSIM) layout
	$(SIGNOFF) sim signoff/gruvic.toml converter --corner typ -j $(JOBS) > build/converter.log 2>&1; \
	status=$$?; cat build/converter.log; \
	grep -q '^converter typ: ' build/converter.log || { echo "converter run gave no figures (exit $$status)"; exit 1; }
	$(PYTHON) -m gruvic.plot $(addprefix build/signoff/gruvic.sim.converter/spec/converter/typ/,ramp sine mode) build/converter_codes.png

# Each block's shortest bench at the crossed corners, outside CI. The logs
# and value tables are kept in build/crossed; a corner without figures fails.
CROSSED := ff_low_hot ff_cold_fast_rc fs_low_cold sf_low_cold fs_high_hot sf_high_hot ss_cold_fast_rc ff_hot_slow_rc
CROSSED_BENCHES := sampler cdac comparator
comma := ,
empty :=
space := $(empty) $(empty)

crossed: $(STAMP) $(COSIM) layout
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do \
	    $(SIGNOFF) sim signoff/crossed/gruvic_crossed.toml $$bench --samples 0 -j $(JOBS) \
	        --corner $(subst $(space),$(comma),$(CROSSED)) > build/crossed/$$bench.log 2>&1; \
	    cat build/crossed/$$bench.log; \
	    cp build/signoff/gruvic_crossed.sim.$$bench/spec/values.csv build/crossed/$$bench.values.csv; \
	done
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED); do \
	    grep -q "^$$bench $$corner: " build/crossed/$$bench.log || { echo "no figures: $$bench at $$corner"; exit 1; }; \
	done; done

# VREF network sweep, outside CI: R_s and L_s at typ and slow_cold. The log,
# the sweep table and the value table are kept in build/reference, and the
# target fails unless every one of the 18 points gave its figures.
REFERENCE_OUT := build/signoff/gruvic_reference.sim.reference/spec

reference: layout
	mkdir -p build/reference
	$(SIGNOFF) sim signoff/reference/gruvic_reference.toml reference -j $(JOBS) > build/reference/reference.log 2>&1; \
	status=$$?; cat build/reference/reference.log; \
	points=$$(grep -cE '^reference [a-z_]+ l_s=[^ ]+ r_s=[^:]+: held_error_lsb=[^,]+, step_error_lsb=[^,]+, vref_droop_mv=' build/reference/reference.log); \
	test "$$points" -eq 18 || { echo "reference sweep: $$points of 18 points gave figures (exit $$status)"; exit 1; }
	{ echo "| corner | R_s, ohm | L_s | held error, LSB | step error, LSB | VREF droop, mV |"; \
	  echo "|---|---|---|---|---|---|"; \
	  sed -nE 's/^reference ([a-z_]+) l_s=([^ ]+) r_s=([^:]+): held_error_lsb=([^,]+), step_error_lsb=([^,]+), vref_droop_mv=(.+)$$/| \1 | \3 | \2 | \4 | \5 | \6 |/p' \
	      build/reference/reference.log; } > build/reference/sweep.md
	cp $(REFERENCE_OUT)/table.md $(REFERENCE_OUT)/values.csv build/reference/
	cat build/reference/sweep.md

# Simulator settings of the whole-converter decks, outside CI: the 32-sample
# ramp at typ and slow_cold with the reference setting and each candidate
# side by side. The log and value table are kept in build/settings.
SETTINGS_OUT := build/signoff/gruvic_settings.sim.settings/spec

settings: $(STAMP) $(COSIM) layout
	mkdir -p build/settings
	$(SIGNOFF) sim signoff/settings/gruvic_settings.toml settings --corner typ,slow_cold -j 2 \
	    > build/settings/settings.log 2>&1; \
	status=$$?; cat build/settings/settings.log; \
	for corner in typ slow_cold; do \
	    grep -q "^settings $$corner: " build/settings/settings.log || { echo "no figures at $$corner (exit $$status)"; exit 1; }; \
	done
	cp $(SETTINGS_OUT)/table.md $(SETTINGS_OUT)/values.csv build/settings/

signoff: $(STAMP) $(COSIM) layout
	$(SIGNOFF) run signoff/gruvic.toml -j $(JOBS)

clean:
	rm -rf build
