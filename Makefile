PYTHON ?= python3
CTRL_BUILD := build/ctrl
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all pattern bacsen64_whole ctrl ctrl64 ctrl_reset ctrl_bench generated layout test signoff pytest readpath_mismatch \
	readpath64_mismatch decoder64_corners model_timing datasheet_runs datasheet_plots datasheet_sweep clean

# main job: the pattern bench at typical
all: pattern

pattern: ctrl
	signoff sim signoff/bacsen.toml pattern --corner tt

# controller: synthesis, the stock flow, and the SPICE view of the routed netlist
PDK_ROOT ?= /opt/pdk
CTRL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_ROUTED := $(CTRL_BUILD)/bacsen_ctrl_routed

ctrl: $(CTRL_BUILD)/bacsen_ctrl.spice

$(CTRL_BUILD)/bacsen_ctrl.json $(CTRL_ROUTED).v $(CTRL_BUILD)/bacsen_ctrl.nom.spef &: rtl/bacsen_ctrl.sv \
		scripts/synth_ctrl.tcl scripts/ctrl_flow.py $(wildcard flow/*)
	mkdir -p $(CTRL_BUILD)
	$(PYTHON) scripts/ctrl_flow.py --out $(CTRL_BUILD) > $(CTRL_BUILD)/ctrl_flow.txt

$(CTRL_ROUTED).json: $(CTRL_ROUTED).v
	yosys -q -p "read_liberty -lib $(CTRL_LIBERTY); read_verilog $<; hierarchy -check -top bacsen_ctrl; write_json $@"

# the kit's cell layouts with their parasitics, since its cell netlists carry none
$(CTRL_BUILD)/cells.spice: $(CTRL_ROUTED).json scripts/extract_cells.py
	$(PYTHON) scripts/extract_cells.py $< $@

$(CTRL_BUILD)/bacsen_ctrl.spice: $(CTRL_ROUTED).json $(CTRL_BUILD)/bacsen_ctrl.json \
		$(CTRL_BUILD)/bacsen_ctrl.nom.spef $(CTRL_BUILD)/cells.spice scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $@ --port-order $(CTRL_BUILD)/bacsen_ctrl.json \
		--spef $(CTRL_BUILD)/bacsen_ctrl.nom.spef --cells $(CTRL_BUILD)/cells.spice

# the 64-word controller through the same flow
CTRL64_BUILD := build/ctrl64
CTRL64_ROUTED := $(CTRL64_BUILD)/bacsen_ctrl64_routed

ctrl64: $(CTRL64_BUILD)/bacsen_ctrl64.spice

$(CTRL64_BUILD)/bacsen_ctrl64.json $(CTRL64_ROUTED).v $(CTRL64_BUILD)/bacsen_ctrl64.nom.spef &: rtl/bacsen_ctrl.sv \
		scripts/synth_ctrl.tcl scripts/ctrl_flow.py $(wildcard flow/*)
	mkdir -p $(CTRL64_BUILD)
	$(PYTHON) scripts/ctrl_flow.py --design bacsen_ctrl64 --out $(CTRL64_BUILD) > $(CTRL64_BUILD)/ctrl_flow.txt

$(CTRL64_ROUTED).json: $(CTRL64_ROUTED).v
	yosys -q -p "read_liberty -lib $(CTRL_LIBERTY); read_verilog $<; hierarchy -check -top bacsen_ctrl64; write_json $@"

$(CTRL64_BUILD)/cells.spice: $(CTRL64_ROUTED).json scripts/extract_cells.py
	$(PYTHON) scripts/extract_cells.py $< $@

$(CTRL64_BUILD)/bacsen_ctrl64.spice: $(CTRL64_ROUTED).json $(CTRL64_BUILD)/bacsen_ctrl64.json \
		$(CTRL64_BUILD)/bacsen_ctrl64.nom.spef $(CTRL64_BUILD)/cells.spice scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $@ --port-order $(CTRL64_BUILD)/bacsen_ctrl64.json \
		--spef $(CTRL64_BUILD)/bacsen_ctrl64.nom.spef --cells $(CTRL64_BUILD)/cells.spice

ctrl_reset: $(CTRL_ROUTED).v
	CTRL_NETLIST=$< sh benches/ctrl_reset.sh

# the rtl controller inside the macro model
ctrl_bench:
	sh benches/ctrl_bench.sh

# typed-out netlists and benches
generated:
	$(PYTHON) scripts/gen_macro.py
	$(PYTHON) scripts/gen_benches.py

# drawn columns: magic runs the block scripts and writes the gds and .mag files; the 64-row column
# is drawn in a folder of its own, since a stale .mag of the same name would be loaded
LAYOUT_BUILD := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_BUILD)/column.gds $(LAYOUT_BUILD)/column64.gds

$(LAYOUT_BUILD)/column.gds: $(wildcard layout/*.tcl)
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@ $(LAYOUT_BUILD)/*.mag
	cd $(LAYOUT_BUILD) && COLUMN_ROWS=16 COLUMN_NAME=column $(MAGIC) ../../layout/column.tcl > magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/magic.log; echo "magic wrote no $@"; exit 1; }

$(LAYOUT_BUILD)/column64.gds: $(wildcard layout/*.tcl)
	rm -rf $@ $(LAYOUT_BUILD)/column64
	mkdir -p $(LAYOUT_BUILD)/column64
	cd $(LAYOUT_BUILD)/column64 && COLUMN_ROWS=64 COLUMN_NAME=column64 $(MAGIC) ../../../layout/column.tcl \
		> magic.log 2>&1 < /dev/null
	@test -s $(LAYOUT_BUILD)/column64/column64.gds || { tail -20 $(LAYOUT_BUILD)/column64/magic.log; \
		echo "magic wrote no $@"; exit 1; }
	mv $(LAYOUT_BUILD)/column64/column64.gds $@

# every test, then signoff on each configuration
test: pytest layout signoff

# the simulated tests take most of the suite's time, so they run on every core
PYTEST_JOBS ?= $(shell nproc)

pytest: ctrl
	$(PYTHON) -m pytest -q -n $(PYTEST_JOBS) tests

# each whole-macro run holds about 3.8 GB, so at most five at once stay clear of 24 GB, and no more
# than the cores, since parallel whole-macro runs slow each other
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 5 ] && n=5; echo $$n)

signoff: ctrl ctrl64
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "signoff run -j $(SIGNOFF_JOBS) $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# read-path margin of the far cell over 100 seeded samples, outside CI
READPATH_OUT ?= build/readpath
READPATH_SAMPLES ?= 100

readpath_mismatch:
	@status=0; for corner in fs ss; do \
		signoff sim signoff/column.toml readpath --corner $$corner --samples $(READPATH_SAMPLES) -j 3 \
			--out $(READPATH_OUT)/$$corner > $(READPATH_OUT)-$$corner.log 2>&1 || status=1; \
		echo "$$corner:"; \
		$(PYTHON) benches/readpath_stats.py $(READPATH_OUT)/$$corner/spec/readpath --samples $(READPATH_SAMPLES) || status=1; \
	done; \
	exit $$status

# the 64-row column's far cell with sae from the replica bit line, outside CI
READPATH64_OUT ?= build/readpath64

readpath64_mismatch:
	@status=0; for corner in fs ss; do \
		signoff sim signoff/bacsen64.toml readpath64 --corner $$corner --samples $(READPATH_SAMPLES) -j 3 \
			--out $(READPATH64_OUT)/$$corner > $(READPATH64_OUT)-$$corner.log 2>&1 || status=1; \
		echo "$$corner:"; \
		$(PYTHON) benches/readpath_stats.py $(READPATH64_OUT)/$$corner/spec/readpath64 --samples $(READPATH_SAMPLES) || status=1; \
	done; \
	exit $$status

# the 64-word decoder alone at every corner, outside CI
DECODER64_OUT ?= build/decoder64

decoder64_corners:
	signoff sim signoff/bacsen64.toml decoder64 --corner tt,ss,ff,sf,fs -j 2 --out $(DECODER64_OUT)

# the whole 64-word variant's pattern, outside CI; each run holds about 10 GB, so two at most
BACSEN64_CORNERS ?= tt
BACSEN64_OUT ?= build/bacsen64_whole

bacsen64_whole: ctrl64 layout
	signoff sim signoff/bacsen64.toml pattern64_whole --corner $(BACSEN64_CORNERS) -j 2 --out $(BACSEN64_OUT)

# datasheet runs and plots, outside CI; the waves run holds about 3.7 GB, so it runs alone
PLOTS_OUT ?= build/plots

datasheet_runs: ctrl layout
	signoff sim signoff/bacsen.toml waves --corner ss --out $(PLOTS_OUT)/waves_ss
	signoff sim signoff/bacsen.toml offset --corner tt --samples 30 -j 2 --out $(PLOTS_OUT)/offset_tt
	signoff sim signoff/bacsen.toml snm --corner ss -j 2 --out $(PLOTS_OUT)/snm_ss

datasheet_plots:
	$(PYTHON) scripts/datasheet_plots.py --waves $(PLOTS_OUT)/waves_ss --offset $(PLOTS_OUT)/offset_tt \
		--snm $(PLOTS_OUT)/snm_ss --doc doc

# read access of the model over supply and temperature, with the pattern bench's corners beside it
SWEEP_FIGURE ?= model.read_access_ns
SWEEP_BENCH ?= model

datasheet_sweep:
	signoff sim signoff/bacsen.toml $(SWEEP_BENCH) --corner tt --at vdd=1.62,1.8,1.98 --at temp=-40,27,125 -j 2 \
		--out $(PLOTS_OUT)/$(SWEEP_BENCH)_sweep
	$(PYTHON) scripts/datasheet_plots.py --sweep $(PLOTS_OUT)/$(SWEEP_BENCH)_sweep/spec/values.csv \
		--figure $(SWEEP_FIGURE) --doc doc

clean:
	rm -rf build

# the model's timing at every corner, typed out from the model bench's runs, outside CI
MODEL_OUT ?= build/model/corners

model_timing: ctrl layout
	@mkdir -p $(dir $(MODEL_OUT))
	signoff sim signoff/bacsen.toml model --corner tt,ss,ff,sf,fs -j 3 --out $(MODEL_OUT) > $(MODEL_OUT).log 2>&1 \
		|| { tail -20 $(MODEL_OUT).log; exit 1; }
	grep -h "row model_read_access" $(MODEL_OUT).log
	$(PYTHON) scripts/model_timing.py $(MODEL_OUT) \
		--source "signoff sim signoff/bacsen.toml model at tt, ss, ff, sf and fs on commit $$(git rev-parse --short HEAD)"
