#!/bin/sh
# Self-checking bench and reset test of the calibration search in Icarus
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/sar_bench"
mkdir -p "$out"
rm -f "$out/cal_sar_tb.vvp" "$out/run.log"

# compile the search with the calibration models
echo "sar_bench: compiling rtl/cal_sar.sv, the calibration models and tb/cal_sar_tb.sv"
iverilog -g2012 -s cal_sar_tb -o "$out/cal_sar_tb.vvp" "$root/rtl/cal_sar.sv" \
    "$root/model/reference_model.sv" "$root/model/cal_ramp_model.sv" \
    "$root/model/strongarm_model.sv" "$root/tb/cal_sar_tb.sv"

# run, keeping the simulator's exit status through the pipe
echo "sar_bench: running"
status=0
vvp -n "$out/cal_sar_tb.vvp" > "$out/run.log" 2>&1 || status=$?
cat "$out/run.log"
if [ "$status" -ne 0 ]; then
    echo "sar_bench: vvp exited with status $status" >&2
    exit 1
fi

# require both figures and the closing line
grep -q '^failures = [0-9][0-9]*$' "$out/run.log"
grep -q '^x_outputs = [0-9][0-9]*$' "$out/run.log"
grep -q '^[0-9][0-9]* passed, [0-9][0-9]* failed$' "$out/run.log"
echo "sar_bench: done"
