#!/usr/bin/env bash
# Run the calibration controller bench
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
out="$root/build/tests/logic"
mkdir -p "$out"

echo "building cal_ctrl bench"
iverilog -g2012 -Wall -Wno-timescale -o "$out/cal_ctrl_tb.vvp" \
    "$root/tests/logic/cal_ctrl_tb.sv" "$root/rtl/cal_ctrl.sv"

echo "running cal_ctrl bench"
log="$out/cal_ctrl_tb.log"
vvp -n "$out/cal_ctrl_tb.vvp" | tee "$log"

# Accept only a bench that ran to its verdict
if ! grep -q "^cal_ctrl bench PASS$" "$log"; then
    echo "cal_ctrl bench did not pass"
    exit 1
fi
