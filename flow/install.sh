#!/bin/sh
# Tools of the checks: fail at once when one is missing, install the Python packages that the tests import.
set -e

for tool in ngspice verilator g++ iverilog vvp yosys signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "missing kit: $PDK_ROOT/ihp-sg13g2" >&2; exit 1; }
[ -f /usr/local/share/ngspice/scripts/vlnggen ] || { echo "missing ngspice's Verilator script vlnggen" >&2; exit 1; }

python3 -c "import numpy, pytest, matplotlib" 2>/dev/null || \
  python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
