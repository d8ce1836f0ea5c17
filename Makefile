PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function transfer bandwidth stability offset wakeup wakeup_rearm startup powerdown active xres recovery overrange supply noref model
CORNER ?= tt
SWEEP_OPTIONS ?=
GDS := build/layout/ccsense_core.gds

.PHONY: all build layout layout-png pytest signoff test tt sim pending crossings mismatch sweeps datasheet model-corners linearity clean

all: build layout

build:
	$(PYTHON) -m compileall -q ccsense

# drawn core, Magic in batch from the kit's generators
layout:
	mkdir -p build/layout
	rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ccsense_core.tcl </dev/null
	test -s $(GDS)

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py $(GDS) doc/ccsense_core_layout.png

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build layout
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=$$?; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: pytest signoff

tt: build layout
	@for bench in $(BENCHES); do signoff sim signoff/ccsense.toml $$bench --corner $(CORNER) || exit 1; done

sim: build layout
	signoff sim signoff/ccsense.toml $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

# sweeps outside CI, written to doc/crossings.rst
crossings: build layout
	$(PYTHON) sweeps/tables.py crossings $(SWEEP_OPTIONS)

mismatch: build layout
	$(PYTHON) sweeps/tables.py mismatch $(SWEEP_OPTIONS)

sweeps: crossings mismatch

# the model bench at every corner, its output kept for the datasheet
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold
model-corners: build layout
	mkdir -p build/model-corners
	signoff sim signoff/ccsense.toml model --corner $(MODEL_CORNERS) -j 3 --out build/model-corners/runs \
		> build/model-corners/model.txt 2>&1; status=$$?; cat build/model-corners/model.txt; exit $$status

# transfer over the input range and noise to 100 MHz from the fitted model, written to doc/linearity.rst
linearity: build layout
	$(PYTHON) sweeps/linearity.py

# datasheet outside CI, tables and plots from its own runs, so PYTHON needs matplotlib
datasheet: build layout layout-png
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
