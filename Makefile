PYTHON ?= python3
CTRL_BUILD := build/ctrl
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all pattern ctrl ctrl_reset generated layout test signoff pytest readpath_mismatch clean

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

$(CTRL_BUILD)/bacsen_ctrl.spice: $(CTRL_ROUTED).json $(CTRL_BUILD)/bacsen_ctrl.json \
		$(CTRL_BUILD)/bacsen_ctrl.nom.spef scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $@ --port-order $(CTRL_BUILD)/bacsen_ctrl.json \
		--spef $(CTRL_BUILD)/bacsen_ctrl.nom.spef

ctrl_reset: $(CTRL_ROUTED).v
	CTRL_NETLIST=$< sh benches/ctrl_reset.sh

# typed-out netlists and benches
generated:
	$(PYTHON) scripts/gen_macro.py
	$(PYTHON) scripts/gen_benches.py

# drawn column: magic runs the block scripts and writes the gds and .mag files
LAYOUT_BUILD := build/layout

layout: $(LAYOUT_BUILD)/column.gds

$(LAYOUT_BUILD)/column.gds: $(wildcard layout/*.tcl)
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@ $(LAYOUT_BUILD)/*.mag
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/column.tcl > magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/magic.log; echo "magic wrote no $@"; exit 1; }

# every test, then signoff on each configuration
test: pytest layout signoff

pytest: ctrl
	$(PYTHON) -m pytest -q tests

# each whole-macro run holds about 3.5 GB, so five at once stay clear of 24 GB
SIGNOFF_JOBS ?= 5

signoff: ctrl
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
		signoff sim signoff/column.toml readpath --corner $$corner --samples $(READPATH_SAMPLES) -j 2 \
			--out $(READPATH_OUT)/$$corner > $(READPATH_OUT)-$$corner.log 2>&1 || status=1; \
		echo "$$corner:"; \
		$(PYTHON) benches/readpath_stats.py $(READPATH_OUT)/$$corner/spec/readpath --samples $(READPATH_SAMPLES) || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
