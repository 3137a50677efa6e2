PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG = signoff/birsta.toml
export TMPDIR ?= /tmp

LAYOUT_CELLS = comparator stage1_ota stage1_mdac stage1_trim
IMAGE_CELLS = comparator stage1_ota

.PHONY: all deps test reset logic flow logic-image layout extracted layout-images signoff function staircase dnl spectrum model-budget blocks crossings plots clean

all: test signoff

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest matplotlib

logic: deps
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/reset.vvp rtl/birsta_logic.sv sim/reset_tb.sv
	cd build/logic && vvp -n reset.vvp > reset.log; status=$$?; cat reset.log; exit $$status
	@grep -q "^unknown_outputs = 0$$" build/logic/reset.log || { echo "reset test failed: unknown outputs"; exit 1; }
	@grep -q "^pd_clear_failures = 0$$" build/logic/reset.log || { echo "reset test failed: PD does not clear"; exit 1; }
	iverilog -g2012 -Wall -o build/logic/logic.vvp rtl/birsta_logic.sv model/birsta_model.sv sim/logic_tb.sv
	vvp -n build/logic/logic.vvp +params=tests/cases/logic_params.txt +seed=1 > build/logic/logic.log; status=$$?; cat build/logic/logic.log; exit $$status
	@grep -q "^failures = 0$$" build/logic/logic.log || { echo "logic bench failed"; exit 1; }

test: deps logic
	$(PYTHON) -m pytest -q tests

# the logic through the kit's OpenROAD flow, slow and fast corners, in build/flow
flow:
	$(PYTHON) scripts/flow.py

logic-image:
	$(KLAYOUT_PYTHON) scripts/logic_layout_image.py build/flow/results/ihp-sg13g2/birsta_logic/base/6_final.gds doc/img/logic_layout.png

function: deps extracted
	$(SIGNOFF) sim $(CONFIG) function --corner tt

staircase: deps extracted
	$(SIGNOFF) sim $(CONFIG) staircase --corner tt

dnl: deps extracted
	$(SIGNOFF) sim $(CONFIG) dnl --corner ss

spectrum: deps extracted
	$(SIGNOFF) sim $(CONFIG) spectrum --corner tt

# SNDR lost to each error source alone, on the model at one corner (the worst one of the last CI run)
BUDGET_CORNER ?= ss
model-budget: deps extracted
	BIRSTA_ERROR_BUDGET=1 $(SIGNOFF) sim $(CONFIG) spectrum --corner $(BUDGET_CORNER) --out build/model_budget

blocks: deps extracted
	$(SIGNOFF) sim $(CONFIG) settling loop1 trim loop2 gain comparator --corner tt

# the block benches once at the crossings of the ranges, outside CI (doc/crossings.rst)
# samples only where a mismatch row's nominal figure leaves less than half its margin
CROSSINGS_CONFIG = crossings/crossings.toml
CROSSINGS = ss_cold_hv,ff_hot_lv,ff_rc_wcs,ss_rc_bcs,sf_cold_hv
CROSSINGS_JOBS ?= 2
CROSSINGS_SIM = $(SIGNOFF) sim $(CROSSINGS_CONFIG) -j $(CROSSINGS_JOBS)
CROSSINGS_RUNS = nominal gain_samples trim_samples comparator_samples

# a missed or voided bench must not stop the others, so each line ignores its status
crossings: deps extracted
	$(SIGNOFF) validate $(CROSSINGS_CONFIG)
	mkdir -p build/crossings
	-$(CROSSINGS_SIM) settling loop1 trim loop2 booster gain ota_gain_curve comparator clockgen startup --corner $(CROSSINGS) --samples 0 --out build/crossings/nominal > build/crossings/nominal.log 2>&1
	-$(CROSSINGS_SIM) gain --corner $(CROSSINGS) --out build/crossings/gain_samples > build/crossings/gain_samples.log 2>&1
	-$(CROSSINGS_SIM) trim --corner ss_cold_hv,ff_rc_wcs --out build/crossings/trim_samples > build/crossings/trim_samples.log 2>&1
	-$(CROSSINGS_SIM) comparator --corner ff_hot_lv,ss_rc_bcs --out build/crossings/comparator_samples > build/crossings/comparator_samples.log 2>&1
	grep -h "^row " $(CROSSINGS_RUNS:%=build/crossings/%.log)

# the scripts rerun every time, because a patched copy can leave its GDS newer than its sources
layout:
	mkdir -p build/gds
	for cell in $(LAYOUT_CELLS); do $(KLAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; done

# Magic's extraction, from each cell's own configuration, with every multi-finger device merged back into one;
# signoff/birsta.toml simulates these
extracted: layout
	for cell in $(LAYOUT_CELLS); do \
	  $(SIGNOFF) extract signoff/$$cell.toml $$cell && \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice --schematic cells/$$cell.sp || exit 1; \
	done

layout-images: layout
	for cell in $(IMAGE_CELLS); do $(KLAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds doc/img/$${cell}_layout.png || exit 1; done
	for cell in stage1_mdac stage1_trim; do $(KLAYOUT_PYTHON) scripts/layout_image.py build/gds/$$cell.gds doc/img/$${cell}_layout.png || exit 1; done

signoff: deps extracted
	$(SIGNOFF) lock
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

# the datasheet's plots from the run folders of the last sign-off run of $(CONFIG)
SPEC_RUN ?= build/signoff/birsta/spec
plots: deps
	$(PYTHON) scripts/plot_ota_gain.py $(wildcard $(SPEC_RUN)/ota_gain_curve/*/backend_ota_gain.txt)
	$(PYTHON) scripts/plot_datasheet.py $(SPEC_RUN)

clean:
	rm -rf build
