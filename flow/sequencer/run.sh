#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh                     Sequencer layout, slack and route violations
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(pwd)
flow_dir="$root/flow/sequencer"
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/sequencer_flow}")
results="$work/results/ihp-sg13g2/sequencer/base"
reports="$work/reports/ihp-sg13g2/sequencer/base"
logs="$work/logs/ihp-sg13g2/sequencer/base"
liberty="$FLOW_HOME/platforms/ihp-sg13g2/lib"
mkdir -p "$work"
cd "$work"

fail() {
  echo "sequencer flow: $*" >&2
  exit 1
}

# stock flow to a routed layout
# make runs from the work folder, so that nothing the flow writes to its
# current folder lands in the read-only FLOW_HOME.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  fail "ORFS failed, see $work/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s "$results/$file" ]] || fail "missing $results/$file"
done

# timing, one corner at a time
declare -A library=(
  [slow]="$liberty/sg13g2_stdcell_slow_1p08V_125C.lib"
  [fast]="$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib"
)
setup=""
hold=""
for corner in slow fast; do
  log="timing_$corner.log"
  TIMING_CORNER=$corner TIMING_LIBERTY="${library[$corner]}" TIMING_RESULTS="$results" \
    TIMING_SDC="$flow_dir/constraint.sdc" \
    openroad -no_init -no_splash -threads 1 -exit "$flow_dir/timing.tcl" > "$log" 2>&1 \
    || fail "OpenSTA failed at $corner, see $work/$log"
  corner_setup=$(awk -v c="$corner" '$1 == "corner" && $2 == c && $3 == "setup_slack_ns" {print $4}' "$log")
  corner_hold=$(awk -v c="$corner" '$1 == "corner" && $2 == c && $3 == "hold_slack_ns" {print $4}' "$log")
  [[ "$corner_setup" =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no setup slack at $corner"
  [[ "$corner_hold" =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no hold slack at $corner"
  setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN {print (a < b) ? a : b}')
  hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN {print (a < b) ? a : b}')
done

# detailed-routing DRC and antenna violations
# The antenna report lists violators only and is empty when there are none,
# so the count is taken from the last antenna check in the routing log.
drc_report="$reports/5_route_drc.rpt"
antenna_report="$reports/drt_antennas.log"
route_log="$logs/5_2_route.log"
for file in "$drc_report" "$antenna_report" "$route_log"; do
  [[ -f "$file" ]] || fail "missing $file"
done
drc=$(grep -c "violation type" "$drc_report" || true)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$route_log" | tail -n 1)
[[ "$drc" =~ ^[0-9]+$ ]] || fail "cannot count DRC violations"
[[ "$antenna" =~ ^[0-9]+$ ]] || fail "cannot count antenna violations"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"
