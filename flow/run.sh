#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "flow: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# The flow's Makefile reads its defaults with Python's yaml and carries on without them if that fails, so check for it first.
"${PYTHON_EXE:-/usr/bin/python3}" -c 'import yaml' 2> /dev/null || { echo "flow: ${PYTHON_EXE:-/usr/bin/python3} has no yaml module" >&2; exit 1; }

# Fresh start
for folder in logs objects reports results; do
  rm -rf "$work/$folder/sky130hd/lynsa_decoder"
done

# Yosys's abc hangs with a long TMPDIR or with TERM unset, so give it /tmp and a terminal type.
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
