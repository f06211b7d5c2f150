CONFIG = signoff/cedra.toml
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: setup channel test signoff dcop noise-table crossings startup-runs clean

# SETUP
setup:
	bash scripts/setup.sh

# MAIN JOB
channel: setup
	$(PYTHON) scripts/channel.py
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

# NOISE BY BLOCK AND DEVICE
noise-table: setup
	$(PYTHON) scripts/noise_table.py doc/noise.md

# CROSSINGS OUTSIDE THE LOCKED CORNERS
crossings: setup
	$(PYTHON) scripts/crossings.py doc/crossings.md

# START-UP UNDER MISMATCH AND LEAKAGE
startup-runs: setup
	$(PYTHON) scripts/startup_runs.py doc/startup.md

clean:
	rm -rf build
