CONFIG = signoff/cedra.toml
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: setup channel test signoff dcop linearity-codes crossings startup-runs clean

# SETUP
setup:
	bash scripts/setup.sh

# MAIN JOB
channel: setup
	signoff sim $(CONFIG) function pulse linearity noise loop power dac --corner tt --samples 0 --out build/channel
	$(PYTHON) scripts/plot_pulses.py build/channel/spec/linearity/tt doc/pulse.png

# TESTS
test: setup
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: setup
	signoff run $(CONFIG)

# OPERATING POINT
dcop: setup
	$(PYTHON) scripts/dcop_table.py doc/operating_point.md

# LINEARITY AT THE TRIM ENDS
linearity-codes: setup
	$(PYTHON) scripts/linearity_codes.py doc/linearity_codes.md

# CROSSINGS OUTSIDE THE LOCKED CORNERS
crossings: setup
	$(PYTHON) scripts/crossings.py doc/crossings.md

# START-UP UNDER MISMATCH AND LEAKAGE
startup-runs: setup
	$(PYTHON) scripts/startup_runs.py doc/startup.md

clean:
	rm -rf build
