#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

if command -v apt-get >/dev/null && [ "$(id -u)" = 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make python3 python3-venv >/dev/null
fi

# measurement scripts and their tests run in a venv of their own, made from the
# system Python so that no per-user Python set-up is needed
python=/usr/bin/python3
[ -x "$python" ] || python=$(command -v python3)
[ -x build/venv/bin/python ] || "$python" -m venv build/venv
build/venv/bin/python -m pip install -q --disable-pip-version-check numpy pytest matplotlib

for tool in ngspice iverilog signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
"${PYTHON_EXE:-python3}" -c "import klayout.db" 2>/dev/null || { echo "setup: no klayout module for the layout script" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice has no ivlng.so for d_cosim" >&2; exit 1; }
