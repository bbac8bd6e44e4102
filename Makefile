# Avequad: make runs the main job (the loop bench at tt); make test builds everything, runs
# the unit tests and the whole sign-off. Both install what they use on a fresh machine.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/avequad.toml

.PHONY: all loop deps test unit signoff bringup clean rtl model logic cases crossings

all: loop

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# The main job: the loop bench at the typical corner (its two runs: every block on transistors
# started in lock, and the settling run), with its figures.
loop: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

unit: deps
	$(PYTHON) -m pytest -q tests

# Everything: logic and model built, unit tests, then the whole sign-off run (its last line is
# the verdict).
test: rtl model unit signoff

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
cases: deps
	$(PYTHON) benches/model.py cases tests/cases

# Each block's shortest bench at the corner crossings, outside CI: doc/crossings.md
crossings: deps
	$(PYTHON) benches/crossings.py doc/crossings.md

signoff: deps
	$(SIGNOFF) run $(CONFIG)

# Bring-up outside sign-off: the loop with behavioural stand-ins for the blocks not named in
# REAL (groups: bias osc div pfd cp lpf quad outbuf), at tt.
REAL ?=
bringup: deps
	$(PYTHON) benches/behavioural/bringup.py build/bringup $(REAL)

clean:
	rm -rf build
