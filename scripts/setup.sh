#!/usr/bin/env bash
# Installs what the build and the tests use on a fresh machine of this kind.
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PIP_DISABLE_PIP_VERSION_CHECK=1

# DEBIAN PACKAGES
missing=()
for pair in make:make flock:util-linux; do
  command -v "${pair%%:*}" >/dev/null || missing+=("${pair##*:}")
done
[ -x /usr/bin/time ] || missing+=(time)
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# TOOLS OF THE MACHINE
# Magic, ngspice, netgen, KLayout, OpenROAD, Yosys, OpenROAD-flow-scripts and signoff come with the machine image,
# in the versions that the kit's set-up and the flow need, so they are checked here and never installed.
for tool in magic ngspice netgen klayout openroad yosys signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 under PDK_ROOT=$PDK_ROOT" >&2; exit 1; }
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "setup: no OpenROAD-flow-scripts with ihp-sg13g2 at FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

# PYTHON 3.11 AND THE PACKAGE
python=$(scripts/python.sh)
"$python" -m pip install -q --no-cache-dir -e ".[test]"
echo "setup: $("$python" --version) at $python, PDK_ROOT=$PDK_ROOT"
