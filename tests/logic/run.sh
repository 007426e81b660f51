#!/bin/sh
# Logic bench of sar_cal: builds and runs the self-checking bench and the reset bench
# with Icarus Verilog and prints exactly two lines:
#   failures = N        (tb_sar_cal.sv)
#   reset_unknowns = N  (tb_reset.sv)
# Exits non-zero when a bench cannot be built or run or prints no result.
# Logs: build/logic/tests/*.log
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/logic/tests"
mkdir -p "$out"

run_bench() {  # name, result key
    log="$out/$1.log"
    iverilog -g2012 -Wall -s "$1" -o "$out/$1.vvp" \
        "$root/rtl/sar_cal.sv" "$root/tests/logic/$1.sv" >"$log" 2>&1 \
        || { echo "$1: iverilog failed, see $log" >&2; return 1; }
    vvp -n "$out/$1.vvp" >>"$log" 2>&1 \
        || { echo "$1: vvp failed, see $log" >&2; return 1; }
    line=$(grep -E "^$2 = [0-9]+$" "$log" | tail -n 1)
    [ -n "$line" ] || { echo "$1: no '$2' line, see $log" >&2; return 1; }
    echo "$line"
}

status=0
run_bench tb_sar_cal failures || status=1
run_bench tb_reset reset_unknowns || status=1
exit $status
