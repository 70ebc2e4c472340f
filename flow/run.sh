#!/usr/bin/env bash
# ninvref_trimreg through the stock OpenROAD flow into WORK_HOME (default build/flow)
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
: "${FLOW_HOME:=/opt/orfs/flow}"

for tool in make yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "flow: no stock flow at $FLOW_HOME" >&2; exit 1; }

# every run starts clean, so no stage is taken from an earlier one
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

cd "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
  DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="${NUM_CORES:-2}" finish drc > "$work/flow.log" 2>&1 \
  || { echo "flow: the stock flow stopped, see $work/flow.log" >&2; tail -20 "$work/flow.log" >&2; exit 1; }

# The stock drc target above runs every rule of the kit's minimal deck. The density
# rules are met by the chip's fill around a soft block, so a second run leaves them out.
reports="$work/reports/ihp-sg13g2/ninvref_trimreg/base"
klayout -b -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  -rd in_gds="$work/results/ihp-sg13g2/ninvref_trimreg/base/6_final.gds" \
  -rd report_file="$reports/6_drc_no_density.lyrdb" -rd densityRules=false \
  > "$work/drc_no_density.log" 2>&1 \
  || { echo "flow: the DRC run without density rules stopped, see $work/drc_no_density.log" >&2; exit 1; }
