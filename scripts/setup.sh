#!/usr/bin/env bash
# Installs what the build and the tests use; safe to run again.
set -euo pipefail

# DEBIAN PACKAGES
missing=()
command -v make >/dev/null || missing+=(make)
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# PYTHON PACKAGES
python3 -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

# TOOLS THAT COME WITH THE MACHINE
for tool in ngspice xschem magic iverilog vvp openroad yosys klayout signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed on this machine" >&2; exit 1; }
done
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" ] || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT" >&2; exit 1; }
[ -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" ] || { echo "setup: FLOW_HOME holds no ihp-sg13g2 platform" >&2; exit 1; }
