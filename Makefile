# the project's Python lives in its own environment, and signoff's scripts find it first on PATH
VENV := build/venv
VENV_READY := $(VENV)/ready
BASE_PYTHON ?= python3
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# KLayout's Python module, for layout-png only
PYTHON_EXE ?= python3

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function transfer bandwidth stability offset wakeup wakeup_rearm from_zero enable_z startup powerdown active xres recovery overrange supply noref gain bandwidth_gain gain_step model
CORNER ?= tt
SWEEP_OPTIONS ?=
TRIM_SAMPLES ?= 50
TRIM_JOBS ?= 3
GDS := build/layout/ccsense_core.gds
MODEL_TEXT := build/model-corners/model.txt
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold

.PHONY: all venv build layout layout-png pytest signoff test tt sim pending crossings mismatch sweeps trim-codes datasheet model-corners linearity clean

# a failed automatic model run leaves no model.txt behind, so the next datasheet reruns it
.DELETE_ON_ERROR:

all: build layout

# an existing environment is kept and only brought up to requirements.txt
venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

build: $(VENV_READY)
	$(PYTHON) -m compileall -q ccsense

# drawn core, Magic in batch from the kit's generators
# rebuilt only when its script changes, so a run that reads the GDS is never left without it
layout: $(GDS)

$(GDS): layout/ccsense_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ccsense_core.tcl </dev/null
	test -s $@

layout-png: layout
	@$(PYTHON_EXE) -c "import klayout.lay" || { \
		echo "layout-png: '$(PYTHON_EXE)' cannot import klayout.lay; set PYTHON_EXE to a Python with KLayout's module" >&2; \
		exit 1; }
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

# trim search at every gain code and corner over 50 samples, beside the gain bench's untrimmed figure in the
# same samples, written to doc/trim_codes.rst with failures counted
trim-codes: build layout
	TRIM_SAMPLES=$(TRIM_SAMPLES) TRIM_JOBS=$(TRIM_JOBS) $(PYTHON) sweeps/trim_codes.py $(SWEEP_OPTIONS)

# the model bench at every corner, its output kept for the datasheet, failures too
define run-model-corners
mkdir -p $(dir $(MODEL_TEXT))
signoff sim signoff/ccsense.toml model --corner $(MODEL_CORNERS) -j 3 --out build/model-corners/runs \
	> $(MODEL_TEXT) 2>&1; status=$$?; cat $(MODEL_TEXT); exit $$status
endef

model-corners: build layout
	$(run-model-corners)

$(MODEL_TEXT): | build layout
	$(run-model-corners)

# transfer over the input range and noise to 100 MHz from the fitted model, written to doc/linearity.rst
linearity: build layout
	$(PYTHON) sweeps/linearity.py

# datasheet outside CI, tables and plots from its own runs and from the model at every corner
datasheet: build layout layout-png $(MODEL_TEXT)
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
