#!/bin/sh
# Stock OpenROAD flow of the calibration search
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/sar_flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/cal_sar/base
reports=$work/reports/ihp-sg13g2/cal_sar/base
logs=$work/logs/ihp-sg13g2/cal_sar/base

# Put abc's scratch files in /tmp
export TMPDIR=/tmp

# Start from an empty run folder
echo "sar_flow: clearing $work"
rm -rf "$work"
mkdir -p "$work/sta"
start=$(date +%s)

# Run the flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "sar_flow: $stage"
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/cal_sar/config.mk \
      WORK_HOME="$work" NUM_CORES=2 "$stage" > "$work/make_$stage.log" 2>&1; then
    tail -n 40 "$work/make_$stage.log"
    echo "sar_flow: $stage failed, see $work/make_$stage.log"
    exit 1
  fi
done
elapsed=$(( $(date +%s) - start ))
echo "$elapsed" > "$work/seconds"
echo "sar_flow: flow done in $elapsed s"

# Check the routed products
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" \
    "$logs/5_2_route.json"; do
  if [ ! -s "$file" ]; then
    echo "sar_flow: missing $file"
    exit 1
  fi
done

# Time each Liberty corner in its own session
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "sar_flow: timing the $corner corner"
  if ! SAR_CORNER=$corner SAR_LIBERTY=$liberty SAR_NETLIST=$results/6_final.v \
      SAR_SPEF=$results/6_final.spef SAR_SDC=flow/cal_sar/constraint.sdc \
      SAR_REPORT_DIR=$work/sta \
      sta -no_init -no_splash -exit flow/cal_sar/sta_corner.tcl > "$work/sta/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta/sta_$corner.log"
    echo "sar_flow: timing failed at $corner"
    exit 1
  fi
  grep -E "^(setup|hold)_slack_${corner}_ns = " "$work/sta/sta_$corner.log"
done

# Take the worst slack over both corners
worst() {
  awk -v name="$1" '$1 ~ "^" name "_slack_(slow|fast)_ns$" && $2 == "=" {
      seen++; if (seen == 1 || $3 < least) least = $3 }
    END { if (seen != 2) exit 1; printf "%.4f\n", least }' "$work"/sta/sta_slow.log "$work"/sta/sta_fast.log
}
setup_slack=$(worst setup) || { echo "sar_flow: setup slack not read"; exit 1; }
hold_slack=$(worst hold) || { echo "sar_flow: hold slack not read"; exit 1; }

# Read the router's count from its metrics and check it against its DRC report
route_violations=$(sed -nE 's/.*"detailedroute__route__drc_errors": *([0-9]+).*/\1/p' "$logs/5_2_route.json" | tail -n 1)
if [ -z "$route_violations" ]; then
  echo "sar_flow: route violations not read from $logs/5_2_route.json"
  exit 1
fi
drc_entries=0
if [ -f "$reports/5_route_drc.rpt" ]; then
  drc_entries=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
fi
if [ "$drc_entries" -ne "$route_violations" ]; then
  echo "sar_flow: router metrics give $route_violations violations, its report $drc_entries"
  exit 1
fi

echo "sar_flow: done in $(( $(date +%s) - start )) s"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $route_violations"
