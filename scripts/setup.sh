#!/usr/bin/env bash
# Installs what the build and the tests use on a fresh machine
set -euo pipefail

packages=()
command -v git >/dev/null || packages+=(git)
command -v rsync >/dev/null || packages+=(rsync)
if [ ${#packages[@]} -gt 0 ]; then
  apt-get update
  DEBIAN_FRONTEND=noninteractive apt-get install -y "${packages[@]}"
fi

python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest matplotlib

# The layout script and our rule check import klayout.db
layout_python=${PYTHON_EXE:-python3}
if ! "$layout_python" -c "import klayout.db" 2>/dev/null; then
  "$layout_python" -m pip install --quiet --no-cache-dir --disable-pip-version-check klayout
fi

# Tools of the machine image that no registry serves
missing=0
for tool in ngspice iverilog vvp signoff openroad yosys sta; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not installed" >&2
    missing=1
  fi
done
for file in /usr/local/lib/ngspice/ivlng.so /usr/local/lib/ngspice/ivlng.vpi; do
  [ -e "$file" ] || { echo "setup: $file is missing" >&2; missing=1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT" >&2; missing=1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; missing=1; }
exit $missing
