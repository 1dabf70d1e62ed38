#!/bin/bash
# Install the Debian packages that the build and tests use, then check the tools
set -euo pipefail

packages="make g++ python3"
missing=""
for package in $packages; do
    dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
    sudo=""
    [ "$(id -u)" -eq 0 ] || sudo="sudo"
    $sudo apt-get update -qq
    $sudo apt-get install -y -qq --no-install-recommends $missing
fi

# the datasheet's plots
if ! python3 -c 'import matplotlib' 2>/dev/null; then
    python3 -m pip install --quiet matplotlib
fi

# ngspice 45 (with vlnggen), Verilator, Icarus, the OpenROAD flow and signoff come with the machine
for tool in ngspice verilator iverilog vvp yosys openroad signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "install_deps: $tool is not on PATH" >&2
        exit 1
    fi
done
# the layout script, its own rule check and its picture need the klayout module
if ! "${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null; then
    echo "install_deps: neither \$PYTHON_EXE nor python3 has the klayout module" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "install_deps: PDK_ROOT does not hold ihp-sg13g2" >&2
    exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "install_deps: FLOW_HOME does not hold the OpenROAD flow scripts" >&2
    exit 1
fi
