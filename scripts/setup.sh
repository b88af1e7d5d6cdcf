#!/usr/bin/env bash
# Everything odemux needs on a fresh machine of this kind. The EDA tools (ngspice, KLayout, Magic,
# Netgen) and the IHP kit come with the machine image under /usr/local/bin and $PDK_ROOT; this
# script checks they are there and installs the rest.
set -euo pipefail
cd "$(dirname "$0")/.."

if ! command -v make >/dev/null; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq make >/dev/null
fi

python3 -m pip install -q --disable-pip-version-check -e '.[test]'

missing=0
for tool in ngspice klayout magic; do
  command -v "$tool" >/dev/null || { echo "setup: tool '$tool' is missing from PATH" >&2; missing=1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: kit ihp-sg13g2 is missing under PDK_ROOT=${PDK_ROOT:-/opt/pdk}" >&2; missing=1; }
[ -x "${PYTHON_EXE:-/opt/eda/bin/python3}" ] || { echo "setup: PYTHON_EXE (the kit scripts' Python with klayout) is missing" >&2; missing=1; }
exit $missing
