#!/bin/sh
# Tools of the checks: fail at once when one is missing, install the Python packages that the tests import.
set -e

for tool in ngspice iverilog vvp yosys signoff; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "missing kit: $PDK_ROOT/ihp-sg13g2" >&2; exit 1; }
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "missing ngspice's Icarus bridge ivlng.so" >&2; exit 1; }

python3 -c "import numpy, pytest, matplotlib" 2>/dev/null || \
  python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
