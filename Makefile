# HAYROT

VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy pytest matplotlib
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
CONFIG ?= signoff/hayrot.toml

# make sim runs its quick deck at tt through a scratch configuration
SIM_CONFIG := build/sim/hayrot-sim.toml
SIM_RUN := build/signoff/hayrot-sim.sim.quick/spec/quick/tt

# The benches' post commands call python3, which is then the venv's
SYSTEM_PATH := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT

.PHONY: help all test sim trim flow rtl layout signoff im3 datasheet tools clean

help:
	@echo "make test              unit tests of the measurement code and the trim (installs $(VENV))"
	@echo "make sim               quick whole-filter run at tt, default code: prints the response, plots doc/response_tt.png"
	@echo "make trim MEAS=F.csv   trim code from a tester file (columns code, frequency_hz, gain_db)"
	@echo "make flow              run the sequencer through the stock OpenROAD flow into build/flow/"
	@echo "make rtl               build the sequencer's Icarus images, the routed netlist's for the co-simulation"
	@echo "make layout            draw the capacitor array to build/layout/caparray.gds"
	@echo "make signoff           every check at every corner, as CI runs it"
	@echo "make im3 CORNER=ss     two-tone run on transistors at one corner, trimmed code (about 80 CPU minutes)"
	@echo "make datasheet         datasheet plots from build/signoff/hayrot into doc/ (after make signoff)"
	@echo "make clean             remove build/"

all: test

# Python packages
$(VENV)/installed:
	@echo "Installing $(PACKAGES) into $(VENV)"
	@PATH="$(SYSTEM_PATH)" python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@touch $@

# Simulation tools and kit
tools:
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH; install the project's sign-off tool"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH; install ngspice 45"; exit 1; }
	@test ! -f rtl/sequencer.sv || command -v iverilog >/dev/null || { echo "error: iverilog is not on PATH; the sequencer runs in Icarus"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)/libs.tech/combined" || { echo "error: no $(PDK) kit under PDK_ROOT=$(PDK_ROOT) (looked for $(PDK_ROOT)/$(PDK)/libs.tech/combined); set PDK_ROOT to the folder that holds $(PDK)"; exit 1; }

# Sequencer through the stock flow on sky130hd
FLOW_NETLIST := build/flow/results/sky130hd/sequencer/base/6_final.v
CELL_MODELS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog

flow: $(FLOW_NETLIST)

$(FLOW_NETLIST): rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/run.sh
	flow/run.sh build/flow || { rm -f $@; exit 1; }

# Sequencer images for d_cosim, the routed netlist and the RTL
# A 1 ps register delay orders the zero-delay gates; the bridges add the real one.
rtl: $(if $(wildcard rtl/sequencer.sv),build/sequencer.vvp build/sequencer_rtl.vvp)

build/sequencer.vvp: flow/sequencer_cosim.v $(FLOW_NETLIST)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#0.001 -s sequencer_cosim -o $@ \
		flow/sequencer_cosim.v $(FLOW_NETLIST) $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

build/sequencer_rtl.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# Capacitor array GDS from its klayout.db script
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	@$(KLAYOUT_PYTHON) -c 'import klayout.db' 2>/dev/null || { echo "error: $(KLAYOUT_PYTHON) has no klayout module; set PYTHON_EXE to a Python with KLayout"; exit 1; }
	$(KLAYOUT_PYTHON) layout/caparray.py

test: $(VENV)/installed rtl
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) -m pytest -q tests

sim: $(VENV)/installed tools rtl layout
	@mkdir -p build/sim
	@printf '%s\n' 'include = "$(CONFIG)"' 'name = "hayrot-sim"' '' '[[bench]]' 'name = "quick"' \
		'deck = "benches/sim.sp"' 'minutes = 20' > $(SIM_CONFIG)
	@echo "Simulating the whole filter at tt for 7 us, about 5 CPU minutes"
	$(PYTHON) -m hayrot.quick_sim $(SIM_CONFIG) $(SIM_RUN) doc/response_tt.png

trim: $(VENV)/installed
	@test -n "$(strip $(MEAS))" || { echo "usage: make trim MEAS=FILE.csv"; exit 2; }
	@$(PYTHON) -m hayrot.trim "$(MEAS)"

signoff: $(VENV)/installed tools rtl layout
	signoff run $(CONFIG)
	signoff run signoff/caparray.toml

# Two-tone run on transistors at one corner, INCM=V for another input common mode
CORNER ?= ss
IM3_RUN := build/im3/$(CORNER)$(if $(INCM),-$(INCM))
im3: $(VENV)/installed tools rtl layout
	signoff sim benches/review/im3.toml im3 --corner $(CORNER) --samples 0 -j 1 --out $(IM3_RUN) $(if $(INCM),--at incm=$(INCM))
	@cat $(IM3_RUN)/spec/table.md

# Datasheet plots from a sign-off run, LABEL names the run in their titles
datasheet: $(VENV)/installed
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) -m hayrot.datasheet_plots build/signoff/hayrot doc $(if $(LABEL),--label "$(LABEL)")

clean:
	rm -rf build
