# tutti-pilot build, test and sign-off targets

PYTHON ?= python3
CONFIG := signoff/tutti.toml

.PHONY: all tables trim tune flow logic sizing layout layout-png model model-thd model-pilot test pilot bench signoff crossings offset-budget plots datasheet clean

all: tables trim test

# gm/ID tables from ngspice sweeps of the kit
tables:
	TMPDIR=/tmp $(PYTHON) -m tutti.gmid --out sizing

# code select and ladder decoder: RTL to sky130_fd_sc_hd gates to a SPICE subcircuit
trim:
	TMPDIR=/tmp yosys -q -s synth/tutti_trim.ys
	$(PYTHON) tools/verilog_to_spice.py build/trim/tutti_trim.v spice/tutti_trim.spice

# tuning logic: Verilator library for d_cosim in spice/tutti_tune.spice, named by vlnggen after the first .v source
VLNGGEN ?= $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
tune: build/tune/tutti_tune_cosim.so

build/tune/tutti_tune_cosim.so: logic/tutti_tune_cosim.v rtl/tutti_tune.sv
	rm -rf $@ build/tune/tutti_tune_cosim_obj_dir
	mkdir -p build/tune
	cd build/tune && ngspice -- $(VLNGGEN) --top-module tutti_tune_cosim $(CURDIR)/logic/tutti_tune_cosim.v $(CURDIR)/rtl/tutti_tune.sv
	test -f $@

# trim decoder through the stock OpenROAD flow, with its violations and slow and fast slack
flow:
	$(PYTHON) -m flow.run_flow

# tuning loop around the Verilog-A model, decoder check and reset test
logic: model tune
	$(PYTHON) -m logic.run_logic

# first-cut device sizes from the gm/ID tables
sizing:
	$(PYTHON) -m tutti.sizing

# drawn filter core, for signoff/tutti_core.toml and signoff/tutti.toml
layout:
	$(PYTHON) layout/tutti_core.py --out build/layout/tutti_core.gds

# Verilog-A model for ngspice; OpenVAF tunes for the build host unless told otherwise
model: build/model/tutti_biquad.osdi

build/model/tutti_biquad.osdi: model/tutti_biquad.va
	mkdir -p build/model
	openvaf --target_cpu generic -o $@ $<

# LP THD against amplitude on the model at tt, ss_cold and ff_hot, outside CI (rewrites doc/model_thd.md and its plot)
model-thd: model layout tune
	$(PYTHON) -m tools.model_records thd

# 21 ms pilot-tone record on the model with seeded input noise, outside CI (rewrites doc/model_pilot.md and its plot)
model-pilot: model layout tune
	$(PYTHON) -m tools.model_records pilot

# picture of the drawn core for the docs, through KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: layout
	$(KLAYOUT_PYTHON) layout/tutti_core.py --out build/layout/tutti_core.gds --png doc/layout_core.png

test:
	$(PYTHON) -m pytest -q tests crossings

# the main job: the whole circuit passes the pilot tone at the typical corner
pilot: tune
	signoff sim $(CONFIG) pilot --corner tt

# one bench at one corner, e.g. make bench BENCH=ac CORNER=ss_cold
BENCH ?= ac
CORNER ?= tt
bench: tune
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: tune
	signoff run $(CONFIG)

# offset sigma of each matched group from gate sensitivities, outside CI (rewrites doc/offset_budget.md)
offset-budget:
	$(PYTHON) -m tools.offset_budget

# shortest bench of each block at the range crossings, outside CI (rewrites doc/crossings.md)
crossings: tune
	$(PYTHON) -m pytest -q crossings
	$(PYTHON) crossings/run_crossings.py

# response plot for the docs, from the ac run at tt of the last signoff run
plots:
	$(PYTHON) -m tools.plot_response build/signoff/tutti/spec/ac/tt/ac.dat doc/response_tt.png

# datasheet from the last signoff run of each configuration and a fresh photocurrent sweep, outside CI (rewrites doc/datasheet.md and its plots)
datasheet: layout tune
	$(PYTHON) -m tools.datasheet

clean:
	rm -rf build
