SIGNOFF ?= signoff
CONFIG := signoff/lfc.toml
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python

ROW_BENCHES := channel gain linearity residual jitter zero supply power startup

CROSSING_CONFIG := crossings/crossings.toml
CROSSING_BENCHES := comparator_block oneshot_block residual gain zero lowpoint bright sleep wakeup race_100na race_1ua
# ss at 1.08 V and 0 C; ff at 1.08 V and 70 C; each process with the passives at the other end
CROSSINGS := slow_cold fast,temp=70,vdd=1.08 slow_bcs fast_wcs

.PHONY: all bench benches counter tools unit signoff test layout latchup layout-plot clean crossings crossing-bright-hot model-curves datasheet-records plots

# The channel's figures at typical, with the counter's count word. The benches simulate the drawn core as
# extracted, so its layout is built first. A row that is not met fails this run unless signoff/pending lists it.
all: tools layout
	@mkdir -p build
	@status=0; $(SIGNOFF) sim $(CONFIG) channel --corner tt > build/channel_tt.log 2>&1 || status=$$?; \
	cat build/channel_tt.log; grep -q 'f_net_khz=' build/channel_tt.log || exit 1; \
	[ $$status -eq 0 ] && exit 0; \
	for row in $$(grep '^row ' build/channel_tt.log | grep -v ', met' | sed 's/^row \([a-z_0-9]*\),.*/\1/'); do \
	  grep -q "^lfc:spec:$$row " signoff/pending || { echo "row $$row is not met"; exit 1; }; done

# One bench at one corner: make bench BENCH=gain CORNER=slow
bench: tools layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The counter's Icarus benches and its flow
counter: tools
	$(SIGNOFF) sim $(CONFIG) counter_bench --corner tt
	$(SIGNOFF) sim $(CONFIG) counter_flow --corner tt

benches: tools layout
	for name in $(ROW_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$name --corner $(CORNER) || exit 1; done

# Crossings outside CI, one log a bench under build/crossings: make -j6 crossings
crossings: $(addprefix crossing-,$(CROSSING_BENCHES)) crossing-zero-mismatch crossing-bright-hot

crossing-%: tools layout
	@mkdir -p build/crossings
	@rm -f build/crossings/$*.log
	@for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%,*}; at=$$(echo $$crossing | tr ',' ' ' | cut -s -d' ' -f2- | sed 's/[^ ]*/--at &/g'); \
	  echo "== signoff sim $(CROSSING_CONFIG) $* --corner $$corner $$at" | tee -a build/crossings/$*.log; \
	  $(SIGNOFF) sim $(CROSSING_CONFIG) $* --corner $$corner $$at 2>&1 | tee -a build/crossings/$*.log; \
	done

# The zero bench over 40 mismatch samples at 70 C, in a folder of its own
crossing-zero-mismatch: crossing-zero layout
	@mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSING_CONFIG) zero --corner tt --at temp=70 --samples 40 2>&1 | tee build/crossings/zero_mismatch.log

# The bright-ambient sweep at ff, 1.32 V and 70 C, where the replica's dark current is largest
crossing-bright-hot: tools layout
	@mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSING_CONFIG) bright --corner fast --at temp=70 --out build/crossings/bright_hot 2>&1 | tee build/crossings/bright_hot.log

tools:
	@for tool in $(SIGNOFF) ngspice magic netgen klayout iverilog vvp yosys openroad python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest==8.3.4

$(VENV)/.matplotlib: $(PYTHON)
	$(VENV)/bin/pip install --quiet matplotlib==3.9.4
	touch $@

# MODEL AND DATASHEET RECORDS
# Outside CI. The model is fitted at each corner, supply and temperature by signoff sim, and run in
# Icarus for the long records; the plots in doc/plots are made from these by doc/plots.py.
model-curves: tools layout
	python3 tools/model_curves.py build/model

datasheet-records: tools layout
	@mkdir -p build/datasheet
	$(SIGNOFF) sim $(CONFIG) reset_waveform --corner tt --out build/datasheet/reset | tee build/datasheet/reset.log
	$(SIGNOFF) sim $(CONFIG) ibias_open gain --corner tt --out build/datasheet/ibias_open | tee build/datasheet/ibias_open.log

plots: $(VENV)/.matplotlib
	$(PYTHON) doc/plots.py build/model build/datasheet doc/plots

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: tools layout
	$(SIGNOFF) run $(CONFIG)

# Every configuration in signoff/ runs whole, side by side, each to a log of its own. The open items are
# printed whatever the verdicts, and the run fails when any verdict is SIGNOFF FAIL or ERROR.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: tools unit layout latchup
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.status ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.status)" = 0 ] || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# LAYOUT
# A Tcl error leaves Magic's exit status at 0, so the GDS is removed first and looked for after.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

# The four leaves first, then the macro, which reads their GDS.
LAYOUT_CELLS := lfc_core lfc_comparator lfc_oneshot lfc_bias lfc_channel

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
	  rm -f build/layout/$$cell.gds; \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null > build/layout/$$cell.log 2>&1 || \
	    { tail -20 build/layout/$$cell.log; exit 1; }; \
	  grep 'magic drc' build/layout/$$cell.log; \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; echo "layout/$$cell.tcl wrote no GDS"; exit 1; }; \
	done

# LU.b on every part of N+Activ, which the kit's deck in signoff judges only shape by shape (tools/latchup.py)
latchup: layout
	$(PYTHON_EXE) tools/latchup.py $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/lfc_core.gds doc/lfc_core_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/lfc_channel.gds doc/lfc_channel_layout.png

clean:
	rm -rf build
