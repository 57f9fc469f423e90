#!/usr/bin/env bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/lynsa_decoder/base
reports=$work/reports/sky130hd/lynsa_decoder/base
logs=$work/logs/sky130hd/lynsa_decoder/base

fail() {
  echo "flow: $*" >&2
  exit 1
}
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"

# Run a step into its log, and show the log's end if it fails
step() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    echo "flow: '$*' failed, end of $log:" >&2
    tail -n 20 "$log" >&2
    exit 1
  fi
}

# Print the number that the last line matching a pattern holds
last_number() {
  local line
  line=$(grep -E "$2" "$1" | tail -n 1 || true)
  [ -n "$line" ] || fail "$1 has no line matching '$2'"
  sed -E "s/.*$2.*/\\1/" <<< "$line"
}

# Flow from scratch
step "$work/flow.log" env SIGNOFF_DIR="$work" timeout 1500 bash flow/run.sh
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "the flow left no $file"
done

# Routing and antenna violations
# 5_route_drc.rpt is the detailed router's last DRC report, an entry for each violation and empty when clean.
# drt_antennas.log is check_antennas after detailed routing, an entry for each violating net and empty when clean.
# Both counts must match the totals that the route log prints, so that a report in another format fails.
drc=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
antennas=$(grep -c '^Net: ' "$reports/drt_antennas.log" || true)
drc_logged=$(last_number "$logs/5_2_route.log" 'DRT-0199\] +Number of violations = ([0-9]+)')
antennas_logged=$(last_number "$logs/5_2_route.log" 'ANT-0002\] Found ([0-9]+) net violations')
[ "$drc" -eq "$drc_logged" ] || fail "5_route_drc.rpt holds $drc violations, the route log $drc_logged"
[ "$antennas" -eq "$antennas_logged" ] || fail "drt_antennas.log holds $antennas nets, the route log $antennas_logged"

# Timing at each corner, with the Liberty files that the flow repaired against
declare -A slack
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(make -s --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" "print-$variable" | sed -n "s/^$variable: //p") \
    || fail "the flow's Makefile does not print $variable"
  [ -f "$liberty" ] || fail "flow/config.mk gives no single Liberty file for $corner: '$liberty'"
  step "$work/timing_$corner.log" env TIMING_ODB="$results/6_final.odb" TIMING_SPEF="$results/6_final.spef" \
    TIMING_LIBERTY="$liberty" TIMING_SDC=flow/constraint.sdc \
    timeout 600 openroad -no_init -no_splash -exit -threads 2 flow/timing.tcl
  setup=$(last_number "$work/timing_$corner.log" 'setup_slack_ns = (-?[0-9]+\.[0-9]+)$')
  hold=$(last_number "$work/timing_$corner.log" 'hold_slack_ns = (-?[0-9]+\.[0-9]+)$')
  slack[$corner]=$(awk -v setup="$setup" -v hold="$hold" 'BEGIN { print (setup < hold) ? setup : hold }')
done

echo "violations = $((drc + antennas))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
