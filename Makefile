SHELL := /bin/bash
# hibiscus-sar: build, simulate and sign off.
#   make build   everything built from source: the array netlist and its layout (scripts), the controller for d_cosim
#   make sim     the main job: the whole ADC converting eight DC inputs at the typical corner (codes, line error)
#   make test    build, the measurement tests, the controller's Icarus bench, then `signoff run` whole;
#                prints signoff/pending and fails on SIGNOFF FAIL
#   make capdac  check that analog/sar_capdac.spice is what analog/sar_capdac.py writes
#   make cosim   build/sar_ctrl_cosim.so from rtl/ (Verilator through `ngspice vlnggen`)
#   make model   build/model/Vsar_model_run, the real-number model around rtl/sar_ctrl.sv (Verilator)
#   make tb      the controller's self-checking Icarus bench (tests/ctrl_tb.sv)
#   make lint    Verilator lint of the RTL
#   make layout  build/layout/sar_capdac.gds from layout/sar_capdac.py
#   make crossings  each block's shortest bench at the crossing corners of benches/crossings.toml, and the dc deck
#                at ff, 1.08 V, 85 C (outside CI); the rows by corner in build/crossings/table.md for doc/crossings.md
#   make results doc/results.md from the table that the last `signoff run` left in build/signoff/, with its CPU minutes,
#                and the datasheet's table of results by corner
#   make cputime the CPU minutes of the last `signoff run`, by bench, from its run folders
#   make plots   the datasheet's plots in doc/ from the run folders of the last `signoff run` (matplotlib in build/venv)

PYTHON   ?= python3
NGSPICE  ?= ngspice
SIGNOFF  ?= signoff
CONFIG   := signoff/hibiscus.toml
CONFIGS  := signoff/hibiscus.toml signoff/capdac.toml
RTL      := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
BUILD    := build
VLFLAGS  := --top-module sar_ctrl_cosim -Wall --x-initial-edge

.PHONY: build sim test capdac cosim model tb lint clean crossings results plots cputime

build: capdac cosim layout model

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

# The model and its stimulus bench, built once and run by the model and dc benches.
MODEL_SV := rtl/sar_ctrl.sv model/sar_afe_model.sv model/sar_adc_model.sv model/sar_model_run.sv

model: $(BUILD)/model/Vsar_model_run

$(BUILD)/model/Vsar_model_run: $(MODEL_SV)
	rm -rf $(BUILD)/model
	mkdir -p $(BUILD)/model
	verilator --binary --timing -O2 -Wno-fatal --top-module sar_model_run -Mdir $(BUILD)/model/obj_dir \
	    -o ../Vsar_model_run $(MODEL_SV) > $(BUILD)/model/verilator.log 2>&1 || (cat $(BUILD)/model/verilator.log; exit 1)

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
	@start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config 2>&1 | tee $(BUILD)/signoff.$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; \
	  tail -n 1 $(BUILD)/signoff.$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory cputime || echo "CPU minutes: not measured (the run folders could not be read, see above)"; \
	exit $$status

# One thread a run, so a run folder's span from its first file to its last is that run's CPU time.
cputime:
	@for config in $(CONFIGS); do \
	  echo "== CPU minutes of signoff run $$config, from its run folders =="; \
	  $(PYTHON) -m measure.runtime $(BUILD)/signoff/$$(basename $$config .toml) || exit 1; \
	done

JOBS ?= 8
CROSSINGS := ff_1v08_hot,ss_1v32_cold,ff_1v32_cold,ss_bcs_1v08_cold,ff_wcs_1v32_hot,sf_cold,sf_hot,fs_cold,fs_hot

crossings: build
	mkdir -p $(BUILD)/crossings
	-$(SIGNOFF) sim benches/crossings.toml preamp comparator eqpulse clkdelay bootstrap dacdrv cp startup --corner $(CROSSINGS) -j $(JOBS) \
	    --samples 0 --out $(BUILD)/crossings/blocks 2>&1 | tee $(BUILD)/crossings/blocks.log
	-$(SIGNOFF) sim benches/crossings.toml dc --corner ff_1v08_hot --out $(BUILD)/crossings/dc 2>&1 \
	    | tee $(BUILD)/crossings/dc.log
	$(PYTHON) -m measure.datasheet --crossings $(BUILD)/crossings/blocks/spec/values.csv $(CROSSINGS) \
	    > $(BUILD)/crossings/table.md

# The results table that signoff leaves for datasheets, with the commit and date of the run that made it.
results:
	test -f $(BUILD)/signoff/hibiscus/spec/table.md
	$(PYTHON) -m measure.runtime $(BUILD)/signoff/hibiscus > $(BUILD)/cpu.hibiscus.md
	$(PYTHON) -m measure.runtime $(BUILD)/signoff/capdac > $(BUILD)/cpu.capdac.md
	{ echo "# Results"; echo; \
	  echo "Written by \`make results\` from the table that \`signoff run signoff/hibiscus.toml\` left (build/signoff/hibiscus/spec/table.md), run on commit"; \
	  echo "$$(git rev-parse --short HEAD) on $$(date -u -r $(BUILD)/signoff/hibiscus/spec/table.md +%Y-%m-%d). Rows of the transistor benches are from the schematic"; \
	  echo "with the DAC array extracted from its layout; model rows come from the real-number model."; echo; \
	  cat $(BUILD)/signoff/hibiscus/spec/table.md; echo; \
	  echo "## The drawn array"; echo; \
	  echo "From \`signoff run signoff/capdac.toml\` on the same commit (extracted layout)."; echo; \
	  cat $(BUILD)/signoff/capdac/spec/table.md; echo; \
	  echo "## CPU minutes"; echo; \
	  echo "Each run's span from its first file to its last in its run folder, one thread a run (\`make cputime\`)."; echo; \
	  grep -v '^cpu_minutes' $(BUILD)/cpu.hibiscus.md; echo; \
	  grep -v '^cpu_minutes' $(BUILD)/cpu.capdac.md; } > doc/results.md
	$(PYTHON) -m measure.datasheet $(BUILD)/signoff/hibiscus doc/datasheet.md $$(git rev-parse --short HEAD) \
	    $$(date -u -r $(BUILD)/signoff/hibiscus/spec/table.md +%Y-%m-%d)

plots:
	test -d $(BUILD)/signoff/hibiscus/spec
	test -x $(BUILD)/venv/bin/python || { $(PYTHON) -m venv $(BUILD)/venv && $(BUILD)/venv/bin/pip install -q matplotlib; }
	$(BUILD)/venv/bin/python -m measure.plots $(BUILD)/signoff/hibiscus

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

# The controller through the stock OpenROAD flow (build/flow/), then its timing at the slow and fast Liberty
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py
