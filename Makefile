PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG = signoff/birsta.toml
export TMPDIR ?= /tmp

.PHONY: all deps test reset logic signoff function staircase dnl blocks plots clean layout layout-caps

all: test signoff

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog is missing"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

logic: deps
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/reset.vvp rtl/birsta_logic.sv sim/reset_tb.sv
	cd build/logic && vvp -n reset.vvp > reset.log; status=$$?; cat reset.log; exit $$status
	@grep -q "^unknown_outputs = 0$$" build/logic/reset.log || { echo "reset test failed: unknown outputs"; exit 1; }
	@grep -q "^pd_clear_failures = 0$$" build/logic/reset.log || { echo "reset test failed: PD does not clear"; exit 1; }

test: deps logic
	$(PYTHON) -m pytest -q tests

function: deps
	$(SIGNOFF) sim $(CONFIG) function --corner tt

staircase: deps
	$(SIGNOFF) sim $(CONFIG) staircase --corner tt

dnl: deps
	$(SIGNOFF) sim $(CONFIG) dnl --corner ss

blocks: deps
	$(SIGNOFF) sim $(CONFIG) settling loop1 trim loop2 gain comparator --corner tt

signoff: deps
	$(SIGNOFF) lock
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

plots: deps
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plot_ota_gain.py

layout: layout-caps

# capacitor cells, drawn with the kit's PCells through the klayout module
layout-caps:
	$(PYTHON_EXE) layout/stage1_mdac.py
	$(PYTHON_EXE) layout/stage1_trim.py

clean:
	rm -rf build
