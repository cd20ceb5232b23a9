# Two-stage time difference amplifier

PYTHON ?= build/venv/bin/python
CORNER ?= tt
CONFIG = signoff/tda.toml
BENCHES = sequence offset wakeup leakage jitter recovery model power
CORNER_VDD = $(shell python3 -c "import sys; sys.path.insert(0, 'scripts'); import corners; print(corners.corners()['$(CORNER)']['vdd'])")

export TMPDIR := /tmp
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all venv layout extracted layout-report layout-picture tables energy logic logic-bench flow stimulus characterize gate sensitivity crossings sweep $(BENCHES) stage1-offset offset-corners test signoff results plot datasheet bench-cost clean

all: logic

# Python environment
venv: build/venv/.done
build/venv/.done:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy matplotlib pytest gdstk
	touch $@

# Stage-1 layout
layout: venv
	$(PYTHON) layout/tda_stage1.py

# gm/ID and inverter delay tables
tables: venv
	$(PYTHON) scripts/tables.py

# Sequencer: synthesis and transistor netlist
logic: build/logic/tda_seq.sp
build/logic/tda_seq.v: rtl/tda_seq.sv scripts/synth_seq.tcl
	yosys -q -c scripts/synth_seq.tcl
build/logic/tda_seq.sp: build/logic/tda_seq.v scripts/seq_spice.py
	python3 scripts/seq_spice.py $< $@

# Sequencer: self-checking bench and reset test in Icarus, and the stock OpenROAD flow with its slack
logic-bench:
	python3 benches/logic.py

flow:
	python3 flow/run.py

# Bench stimulus (committed, regenerate after a change of scripts/stimulus.py)
stimulus:
	python3 scripts/stimulus.py

# Block characterisation of both stages and the header bench, on the decks benches/stages.sp and benches/gate_*.sp
characterize: venv extracted
	$(PYTHON) scripts/characterize.py

gate: venv
	$(PYTHON) scripts/gate_bench.py

# Offset sensitivity per device and net at one corner: make sensitivity CORNER=tt RUNS=/tmp/sensitivity
sensitivity: venv
	$(PYTHON) scripts/sensitivity.py --corner $(CORNER) $(if $(RUNS),--runs $(RUNS)) $(if $(PARTS),--parts $(PARTS))

# Switched-capacitance energy of each group of cells at tt beside the block powers of the same run,
# stage 1 extracted; writes doc/energy.rst
energy: venv logic extracted
	$(PYTHON) scripts/energy.py --doc doc/energy.rst

# Sweep and recovery at the crossings of the specification's ranges, outside CI
crossings: venv logic
	$(PYTHON) scripts/crossings.py

# Nominal transfer sweep at one corner, with its table of conversions: make sweep CORNER=ss_cold
# A missed row (the power row is pending) must not hide the transfer, so signoff's status is
# ignored here, and the table fails by itself when the run left no waveform
sweep: venv logic extracted
	-signoff sim $(CONFIG) sweep --corner $(CORNER) --samples 0
	python3 benches/transfer.py sweep --vdd $(CORNER_VDD) --file build/signoff/tda.sim.sweep/spec/sweep/$(CORNER)/sweep.dat

# Any other bench at one corner, without mismatch: make wakeup CORNER=ff_hot
$(BENCHES): venv logic extracted
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# Offset of 60 mismatch samples at each corner, outside CI: make offset-corners OFFSET_CORNERS=ss_hot
# signoff reports the row as missed where the sigma is above 2 ps, so its status is ignored, and
# the statistics fail by themselves when a sample left no figure
OFFSET_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
OFFSET_SAMPLES ?= 60
offset-corners: venv logic extracted
	for corner in $(OFFSET_CORNERS); do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples $(OFFSET_SAMPLES) -j $(shell nproc) --out build/offset_corners/$$corner; \
	  $(PYTHON) scripts/offset_corners.py build/offset_corners/$$corner/spec/offset || exit 1; \
	done

# Stage 1 alone, loaded by stage 2, at one corner: make stage1-offset CORNER=ss_hot
stage1-offset: venv extracted
	signoff sim signoff/tda_stage1.toml stage1_offset --corner $(CORNER) --samples 0

# Unit tests of the measurement and netlist scripts
test: venv
	$(PYTHON) -m pytest -q tests

# Whole sign-off run
signoff: venv logic extracted
	signoff run $(CONFIG)

# README results table and transfer plot from the last sign-off run
results: venv
	$(PYTHON) scripts/results_table.py
	$(PYTHON) scripts/results_table.py --block stage1 --values build/signoff/tda_stage1/spec/values.csv --limits signoff/tda_stage1.limits.toml --config signoff/tda_stage1.toml --run "signoff run signoff/tda_stage1.toml"

plot: venv
	$(PYTHON) scripts/plot_transfer.py

# Datasheet tables and plots from the last sign-off run: make datasheet RUN="CI run of commit ..."
datasheet: venv
	@test -n "$(RUN)" || { echo "RUN must name the sign-off run, for the tables and plots"; exit 1; }
	$(PYTHON) scripts/datasheet.py --run "$(RUN)"

# Cost of every bench run of the last sign-off run
bench-cost: venv
	$(PYTHON) scripts/bench_cost.py

# Stage 1 layout
# Extracted stage 1 that the sign-off simulates: Magic's netlist, parallel fingers merged
extracted: layout
	signoff extract layout/extract.toml tda_stage1
	$(PYTHON) scripts/merge_parallel.py

# Pair capacitances and area of the extracted stage 1
layout-report: venv layout
	signoff extract layout/extract.toml tda_stage1
	$(PYTHON) scripts/layout_report.py

# Picture of the drawn stage 1 for the docs, rendered by KLayout's Python
layout-picture: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) scripts/render_layout.py build/layout/tda_stage1.gds -o doc/layout.png

clean:
	rm -rf build
