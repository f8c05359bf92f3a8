#!/usr/bin/env bash
set -euo pipefail
missing=()
command -v tclsh >/dev/null || missing+=(tcl)
command -v make >/dev/null || missing+=(make)
command -v patch >/dev/null || missing+=(patch)
command -v rsync >/dev/null || missing+=(rsync)
echo 'package require json' | tclsh >/dev/null 2>&1 || missing+=(tcllib)
if [ ${#missing[@]} -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -q
    apt-get install -y -q "${missing[@]}"
fi
for tool in signoff ngspice magic netgen klayout tclsh make iverilog verilator; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
"$PYTHON_EXE" -c 'import klayout.db' 2>/dev/null || { echo "missing: \$PYTHON_EXE with the klayout module" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing kit: ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}" >&2; exit 1; }
