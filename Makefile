# Avequad: make runs the main job (the loop bench at tt); make test builds everything, runs
# the unit tests and the whole sign-off. Both install what they use on a fresh machine.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/avequad.toml

.PHONY: all loop deps test unit signoff bringup clean

all: loop

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# The main job: the loop bench at the typical corner (its two runs: every block on transistors
# started in lock, and the settling run), with its figures.
loop: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0

unit: deps
	$(PYTHON) -m pytest -q tests

# Everything: unit tests, then the whole sign-off run (its last line is the verdict).
test: unit signoff

signoff: deps
	$(SIGNOFF) run $(CONFIG)

# Bring-up outside sign-off: the loop with behavioural stand-ins for the blocks not named in
# REAL (groups: bias osc div pfd cp lpf quad outbuf), at tt.
REAL ?=
bringup: deps
	$(PYTHON) benches/behavioural/bringup.py build/bringup $(REAL)

clean:
	rm -rf build
