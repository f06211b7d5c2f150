CONFIG = signoff/cedra.toml
CORE_CONFIG = signoff/cedra_core.toml
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: setup channel test signoff layout layout-png dcop noise-table crossings startup-runs model swap-runs clean

# SETUP
setup:
	bash scripts/setup.sh

# MAIN JOB
channel: setup layout model
	$(PYTHON) scripts/channel.py
	$(PYTHON) scripts/plot_pulses.py build/channel/spec/linearity/tt doc/pulse.png

# TESTS
test: setup
	$(PYTHON) -m pytest -q tests

# LAYOUT OF THE CORE
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: setup
	mkdir -p build/layout
	for cell in cedra_amp cedra_fb; do $(MAGIC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 || { cat build/layout/$$cell.log; exit 1; }; test -s build/layout/$$cell.gds || { echo "layout: $$cell.gds was not written"; exit 1; }; done

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout doc/layout.png

# SIGN-OFF
signoff: setup layout model
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

# OPERATING POINT
dcop: setup layout model
	$(PYTHON) scripts/dcop_table.py doc/operating_point.md

# NOISE BY BLOCK AND DEVICE
noise-table: setup layout model
	$(PYTHON) scripts/noise_table.py doc/noise.md

# CROSSINGS OUTSIDE THE LOCKED CORNERS
crossings: setup layout model
	$(PYTHON) scripts/crossings.py doc/crossings.md

# START-UP UNDER MISMATCH AND LEAKAGE
startup-runs: setup layout model
	$(PYTHON) scripts/startup_runs.py doc/startup.md

# MODEL ELEMENTS IN THE TRANSISTOR CHANNEL
swap-runs: setup layout model
	$(PYTHON) scripts/swap_run.py --corner tt
	$(PYTHON) scripts/swap_run.py --corner ff_rchigh

# CHANNEL MODEL
model: setup
	$(PYTHON) scripts/model_check.py model/cedra_chain.va model/cedra_functions.vams
	mkdir -p build/model
	openvaf model/cedra_chain.va -o build/model/cedra_chain.osdi

clean:
	rm -rf build
