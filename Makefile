SIGNOFF ?= signoff
CONFIG := signoff/lfc.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python

ROW_BENCHES := channel gain linearity residual jitter zero supply power startup

.PHONY: all bench benches tools unit signoff test layout layout-plot clean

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

# LAYOUT
# A Tcl error leaves Magic's exit status at 0, so the GDS is removed first and looked for after.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout:
	@mkdir -p build/layout
	rm -f build/layout/lfc_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lfc_core.tcl </dev/null
	@test -s build/layout/lfc_core.gds || { echo "layout/lfc_core.tcl wrote no GDS"; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/lfc_core.gds doc/lfc_core_layout.png

clean:
	rm -rf build
