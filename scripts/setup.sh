#!/usr/bin/env bash
# Installs what the project runs: Debian tools, Python packages; checks the kit and signoff
set -euo pipefail

PYTHON=${PYTHON:-python3}

# Debian packages, one for each missing command
declare -A package_of=(
  [ngspice]=ngspice [verilator]=verilator [iverilog]=iverilog [make]=make [g++]=g++ [patch]=patch
)
missing=()
for tool in "${!package_of[@]}"; do
  command -v "$tool" >/dev/null || missing+=("${package_of[$tool]}")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  if [ "$(id -u)" -ne 0 ]; then
    echo "setup: ${missing[*]} missing, and installing them needs root (apt-get install ${missing[*]})"
    exit 1
  fi
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}" >/dev/null
  for tool in "${!package_of[@]}"; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is still missing after apt-get"; exit 1; }
  done
fi

# pip of the Python that runs the benches
if ! "$PYTHON" -m pip --version >/dev/null 2>&1; then
  if [ "$(id -u)" -ne 0 ]; then
    echo "setup: $PYTHON has no pip, and installing python3-pip needs root"
    exit 1
  fi
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-pip >/dev/null
fi

# Python packages, checked by import so a ready machine asks no registry
if ! "$PYTHON" - <<'EOF' >/dev/null 2>&1
import control, matplotlib, numpy, pytest, scipy
import cocotb
assert cocotb.__version__ == "2.1.0"
EOF
then
  echo "setup: installing Python packages"
  "$PYTHON" -m pip install --quiet --disable-pip-version-check numpy scipy control matplotlib "cocotb==2.1.0" pytest \
    || "$PYTHON" -m pip install --quiet --disable-pip-version-check --break-system-packages \
         numpy scipy control matplotlib "cocotb==2.1.0" pytest
fi

# what no package serves
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" ]; then
  echo "setup: the ASAP7 kit is not found (PDK_ROOT must hold asap7/models/osdi/bsimcmg.osdi); no package installs it"
  exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ] || ! command -v openroad >/dev/null || ! command -v yosys >/dev/null; then
  echo "setup: OpenROAD-flow-scripts are not found (FLOW_HOME must hold its Makefile, with openroad and yosys on PATH); no package installs them"
  exit 1
fi
command -v signoff >/dev/null || { echo "setup: the sign-off command 'signoff' is not installed; no package installs it"; exit 1; }

echo "setup: ready"
