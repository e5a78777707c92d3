#!/usr/bin/env bash
# HAYROT sequencer flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh FOLDER" >&2
  exit 2
fi
flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
case "$work/" in
  "$(dirname "$flow_dir")"/build/*) ;;
  "$(dirname "$flow_dir")"/*) echo "flow: $work is inside the source tree; give a folder under build/ or outside" >&2; exit 2 ;;
esac

# Check the tools
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS under FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
# Yosys's abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp TERM=xterm
cores=$(nproc)

# Start from an empty folder
cd "$work"
rm -rf logs objects reports results
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" NUM_CORES="$cores")

# Synthesis to GDS
echo "flow: RTL to GDS in $work on $cores cores"
"${orfs[@]}" finish

# KLayout DRC of the GDS
echo "flow: KLayout DRC"
"${orfs[@]}" drc

echo "flow: done, CPU time of the tools (user, system):"
times
