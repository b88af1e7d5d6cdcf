#!/usr/bin/env bash
# Everything odemux needs on a fresh machine of this kind, installed into this checkout only: a
# virtual environment .venv (so two checkouts never share an install) that sees the machine's
# Python packages (the klayout module comes with the kit's tools), with odemux, pytest and
# pytest-xdist from PyPI, and make and git from Debian where they are missing. The EDA tools
# (ngspice, KLayout, Magic, Netgen; for the controller Yosys, OpenROAD with its flow scripts in
# FLOW_HOME, OpenSTA and Icarus Verilog) and the IHP kit come with the machine image; this script checks them.
set -euo pipefail
cd "$(dirname "$0")/.."

# make runs the commands; git is read by the ledger check (odemux unmet --check) and its tests.
needed=$(for tool in make git; do command -v "$tool" >/dev/null || echo "$tool"; done)
if [ -n "$needed" ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq $needed >/dev/null
fi

[ -x .venv/bin/python ] || python3 -m venv --system-site-packages .venv
.venv/bin/python -m pip install -q --disable-pip-version-check -e '.[test]'

missing=0
for tool in ngspice klayout magic netgen yosys openroad sta iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "setup: tool '$tool' is missing from PATH" >&2; missing=1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "setup: PDK_ROOT is not set (on these machines: export PDK_ROOT=/opt/pdk)" >&2; missing=1; }
kit=$(sed -n "s/^kit: *//p" spec/odemux.yaml)
[ -d "${PDK_ROOT:-/nonexistent}/$kit/libs.tech" ] || { echo "setup: the kit $kit (spec/odemux.yaml) is missing under PDK_ROOT" >&2; missing=1; }
[ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "setup: FLOW_HOME (the OpenROAD flow scripts' flow folder) is not set or holds no Makefile (on these machines: export FLOW_HOME=/opt/orfs/flow)" >&2; missing=1; }
[ -x "${PYTHON_EXE:-}" ] || { echo "setup: PYTHON_EXE (the kit scripts' Python, with klayout) is not set or not executable" >&2; missing=1; }
.venv/bin/python -c "import klayout.db" 2>/dev/null || { echo "setup: the klayout Python module is not importable in .venv" >&2; missing=1; }
exit $missing
