PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
CONFIG := signoff/gorlet.toml

RTL := rtl/lc_ctrl.sv
BUILD := build

.PHONY: all setup rtl stimulus netlists layout logic reset test main crossings signoff clean

all: rtl stimulus layout

rtl: $(BUILD)/rtl/lc_ctrl_cosim.vvp $(BUILD)/rtl/tb_lc_ctrl.vvp $(BUILD)/rtl/tb_reset.vvp \
	$(BUILD)/rtl/replay_phases.vvp

$(BUILD)/rtl/%.vvp: benches/logic/%.sv $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

stimulus: tests/cases/ecg_segment.sp

# the IA netlist is written by its script
netlists: analog/gorlet_ia.sp

analog/gorlet_ia.sp: tools/gorlet_ia_netlist.py
	$(PYTHON) $< > $@

# the IA core's layout, drawn by its script with the kit's PCells; the GDS stays in the build
layout: $(BUILD)/layout/gorlet_ia.gds

$(BUILD)/layout/gorlet_ia.gds: layout/gorlet_ia.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< \
		-rd gds=$@ -rd png=layout/gorlet_ia.png

tests/cases/ecg_segment.sp: tests/cases/ecg_segment.py
	$(PYTHON) $< > $@

# self-checking logic bench and reset test, each prints its figure
logic: $(BUILD)/rtl/tb_lc_ctrl.vvp
	$(VVP) -n $<

reset: $(BUILD)/rtl/tb_reset.vvp
	$(VVP) -n $<

setup:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest

test: setup all
	$(PYTHON) -m pytest -q tests

# the whole chain on the steep ECG segment at the typical corner
main: all
	signoff sim $(CONFIG) main --corner tt

# each block's shortest bench at the corner crossings, into doc/crossings.md (takes about 30 minutes)
crossings: all
	$(PYTHON) tools/crossings.py

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
