SHELL := /bin/bash
# hibiscus-sar: build, simulate and sign off.
#   make build   everything built from source: the array netlist (script) and the controller for d_cosim
#   make sim     the main job: the whole ADC converting eight DC inputs at the typical corner (codes, line error)
#   make test    build, the measurement tests, the controller's Icarus bench, then `signoff run` whole;
#                prints signoff/pending and fails on SIGNOFF FAIL
#   make capdac  check that analog/sar_capdac.spice is what analog/sar_capdac.py writes
#   make cosim   build/sar_ctrl_cosim.so from rtl/ (Verilator through `ngspice vlnggen`)
#   make tb      the controller's self-checking Icarus bench (tests/ctrl_tb.sv)
#   make lint    Verilator lint of the RTL

PYTHON   ?= python3
NGSPICE  ?= ngspice
SIGNOFF  ?= signoff
CONFIG   := signoff/hibiscus.toml
RTL      := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
BUILD    := build
VLFLAGS  := --top-module sar_ctrl_cosim -Wall --x-initial-edge

.PHONY: build sim test capdac cosim tb lint clean

build: capdac cosim

# The array netlist is typed out by its script; the committed copy must be the script's output.
capdac: $(BUILD)/capdac/sar_capdac.spice
	cmp analog/sar_capdac.spice $(BUILD)/capdac/sar_capdac.spice \
	    || (echo "analog/sar_capdac.spice differs from its generator's output: run $(PYTHON) analog/sar_capdac.py > analog/sar_capdac.spice"; exit 1)

$(BUILD)/capdac/sar_capdac.spice: analog/sar_capdac.py
	mkdir -p $(dir $@)
	$(PYTHON) analog/sar_capdac.py > $@

cosim: $(BUILD)/sar_ctrl_cosim.so

# vlnggen names its output after the first argument ending in .v: the wrapper is linked in as
# sar_ctrl_cosim.v (Verilator reads it as SystemVerilog), giving sar_ctrl_cosim.so.
# No -march flag is passed anywhere.
$(BUILD)/sar_ctrl_cosim.so: $(RTL)
	rm -rf $(BUILD)/sar_ctrl_cosim_obj_dir $@
	mkdir -p $(BUILD)
	ln -sf ../rtl/sar_ctrl_cosim.sv $(BUILD)/sar_ctrl_cosim.v
	cd $(BUILD) && $(NGSPICE) vlnggen -- $(VLFLAGS) ../rtl/sar_ctrl.sv sar_ctrl_cosim.v \
	    > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $@ || (cat $(BUILD)/vlnggen.log; exit 1)
	# the pin order of rtl/sar_ctrl.spice: inputs in_v[3:0]; outputs out_a[16:0] then out_b[20:0]
	grep -v '^/\*' $(BUILD)/sar_ctrl_cosim_obj_dir/inputs.h | tr -d ' ' > $(BUILD)/ports.txt
	grep -v '^/\*' $(BUILD)/sar_ctrl_cosim_obj_dir/outputs.h | tr -d ' ' >> $(BUILD)/ports.txt
	printf 'VL_DATA(8,in_v,3,0)\nVL_DATA(,out_a,16,0)\nVL_DATA(,out_b,20,0)\n' | diff - $(BUILD)/ports.txt \
	    || (echo "vlnggen port order differs from rtl/sar_ctrl.spice"; rm -f $@; exit 1)

sim: build
	$(SIGNOFF) sim $(CONFIG) dc --corner tt

tb:
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $(BUILD)/ctrl_tb rtl/sar_ctrl.sv tests/ctrl_tb.sv
	vvp -n $(BUILD)/ctrl_tb | tee $(BUILD)/ctrl_tb.log
	grep -q '^failures = 0' $(BUILD)/ctrl_tb.log

lint:
	verilator --lint-only -Wall --top-module sar_ctrl_cosim $(RTL)

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory tb
	@echo "== signoff/pending (open items, printed by every run) =="
	@cat signoff/pending
	@start=$$(date +%s); \
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee $(BUILD)/signoff.log; status=$${PIPESTATUS[0]}; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	tail -n 1 $(BUILD)/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	exit $$status

clean:
	rm -rf $(BUILD)

# The drawn array (layout/sar_capdac.py, the kit's cmim PCell); the GDS stays in build/.
# The kit's PCells need the klayout module: $(PYTHON_EXE) has it.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout
layout: $(BUILD)/layout/sar_capdac.gds

$(BUILD)/layout/sar_capdac.gds: layout/sar_capdac.py
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/sar_capdac.py $@
