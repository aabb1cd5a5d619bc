#!/usr/bin/env bash
# Run the calibration controller bench and reset test
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
out="$root/build/tests/logic"
mkdir -p "$out"

# Accept only runs that reached their summary with nothing failed
echo "running cal_ctrl bench"
python3 "$root/tools/logic_bench.py" | tee "$out/logic_bench.out"
if ! grep -q "^failures = 0$" "$out/logic_bench.out"; then
    echo "cal_ctrl bench did not pass"
    exit 1
fi

echo "running cal_ctrl reset test"
python3 "$root/tools/logic_reset.py" | tee "$out/logic_reset.out"
if ! grep -q "^unknown_outputs = 0$" "$out/logic_reset.out"; then
    echo "cal_ctrl reset test did not pass"
    exit 1
fi
