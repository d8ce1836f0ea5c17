PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function transfer bandwidth stability offset wakeup wakeup_rearm startup powerdown active xres
CORNER ?= tt

.PHONY: all build pytest signoff test tt sim pending clean

all: build

build:
	$(PYTHON) -m compileall -q ccsense

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=$$?; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: pytest signoff

tt: build
	@for bench in $(BENCHES); do signoff sim signoff/ccsense.toml $$bench --corner $(CORNER) || exit 1; done

sim: build
	signoff sim signoff/ccsense.toml $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build
