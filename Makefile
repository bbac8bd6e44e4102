# Avequad
# make runs the main job (the model bench at tt); make test builds everything, runs the unit
# tests and the whole sign-off. Both install what they use on a fresh machine.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/avequad.toml

.PHONY: all main loop deps test unit signoff bringup clean rtl model logic cases crossings mc flow \
  layout layout-plot

all: main

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk

# The main job: the model bench at the typical corner (every block simulated, then the loop
# model on their figures), with the loop's figures: bandwidth, phase margin, cold lock, jitter
# signoff sim also exits 1 when a row is missed, so its status is ignored here; the figures'
# step fails when the bench gave no value for one of them.
main: deps layout model
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/main
	$(PYTHON) tools/loop_figures.py build/main/spec/values.csv

# The transistor loop at the typical corner (the settling run and the run with every block on
# transistors, started in lock), about 16 CPU-min
# The whole loop bench, transistor runs included, outside the sign-off run: make loop CORNER=ss
CORNER ?= tt
loop: deps layout model
	AVEQUAD_LOOP_TRANSISTOR_RUNS=1 $(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --samples 0

unit: deps
	$(PYTHON) -m pytest -q tests

# Everything: logic, model and layout built, unit tests, then the whole sign-off run of both
# configurations (each ends in its verdict line).
test: rtl model unit layout signoff

# The drawn ring: build/layout/ring.gds, and the netlist the top's benches simulate: Magic's
# extraction (signoff extract) with parallel fingers merged, build/extracted/ring_merged.spice
# (none of them committed)
layout: deps
	$(PYTHON) layout/ring.py build/layout/ring.gds
	$(SIGNOFF) extract signoff/ring.toml ring
	$(PYTHON) layout/merge_parallel.py build/extracted/ring.spice build/extracted/ring_merged.spice

# The layout plot in doc/plots (needs the klayout module of $$PYTHON_EXE)
layout-plot: layout
	$${PYTHON_EXE:-python3} tools/layout_plot.py build/layout/ring.gds doc/plots/ring_layout.png

# Logic: Verilator lint (-Wall) and a Yosys read of rtl/
rtl:
	$(MAKE) -f rtl/rtl.mk

# Loop model around the Verilated logic: build/model/avequad_model and its library
model: rtl
	$(MAKE) -f model/model.mk

# Logic bench (the logic bench around the model, and the Icarus reset test): prints the figures
# failures and unknown_outputs
logic: model
	$(MAKE) -f tb/tb.mk run

# Regenerate the ring tables the logic bench reads (tests/cases/params_*.txt) from the model
# bench's block simulations at tt, ss and ff
cases: deps layout model
	$(PYTHON) benches/model.py cases tests/cases

# Each block's shortest bench at the corner crossings, outside CI: doc/crossings.md
crossings: deps layout
	$(PYTHON) benches/crossings.py doc/crossings.md

# The drawn ring's own configuration first, then the IP's; both run even if the first fails.
signoff: deps layout model
	status=0; $(SIGNOFF) run signoff/ring.toml || status=1; $(SIGNOFF) run $(CONFIG) || status=1; exit $$status

# Mismatch beyond CI: 100 samples of the quad and buffer benches at tt, doc/mc.md
mc: deps layout
	$(PYTHON) benches/mc.py doc/mc.md

# The logic through the kit's stock OpenROAD flow (sky130hd, slow and fast corners)
flow:
	$(PYTHON) flow/flow.py

# Bring-up outside sign-off: the loop with behavioural stand-ins for the blocks not named in
# REAL (groups: bias osc div pfd cp lpf quad outbuf), at tt.
REAL ?=
bringup: deps
	$(PYTHON) benches/behavioural/bringup.py build/bringup $(REAL)

clean:
	rm -rf build
