SIGNOFF ?= signoff
CONFIG := signoff/lfc.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python

ROW_BENCHES := channel gain linearity residual jitter zero supply power startup

.PHONY: all bench benches tools unit signoff test clean

all: tools
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

# One bench at one corner: make bench BENCH=gain CORNER=slow
bench: tools
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

benches: tools
	for name in $(ROW_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$name --corner $(CORNER) || exit 1; done

tools:
	@for tool in $(SIGNOFF) ngspice python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest==8.3.4

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: tools
	$(SIGNOFF) run $(CONFIG)

# The open items are printed whatever the verdict, and the verdict's exit status is kept.
test: tools unit
	@status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
