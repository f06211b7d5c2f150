#!/usr/bin/env bash
set -euo pipefail

# SYSTEM TOOLS
missing=()
for tool in ngspice make magic; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi
if ! command -v signoff >/dev/null 2>&1; then
    echo "setup: the signoff command is not installed on this machine; it is needed for every bench" >&2
    exit 1
fi
if ! command -v openvaf >/dev/null 2>&1; then
    echo "setup: the openvaf compiler is not installed on this machine; make model needs it for the Verilog-A chain" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "setup: PDK_ROOT must point at a folder holding sky130A" >&2
    exit 1
fi

# PYTHON PACKAGES
python3 - <<'PY' || python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
import matplotlib, numpy, pytest
PY
