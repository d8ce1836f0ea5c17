PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function transfer bandwidth stability offset wakeup wakeup_rearm startup powerdown active xres recovery
CORNER ?= tt
SWEEP_OPTIONS ?=
GDS := build/layout/ccsense_core.gds

.PHONY: all build layout layout-png pytest signoff test tt sim pending crossings mismatch sweeps clean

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

clean:
	rm -rf build
