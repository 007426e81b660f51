#!/bin/sh
# Logic bench of sar_cal: builds and runs the self-checking bench, the co-simulation
# wrapper's bench and the reset bench with Icarus Verilog and prints exactly two lines:
#   failures = N        (tb_sar_cal.sv and tb_cosim.sv, summed)
#   reset_unknowns = N  (tb_reset.sv)
# Exits non-zero when a bench cannot be built or run or prints no result.
# Logs: build/logic/tests/*.log
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/logic/tests"
mkdir -p "$out"

count() {  # bench name, result key, RTL files: prints the bench's count
    name=$1 key=$2; shift 2
    log="$out/$name.log"
    iverilog -g2012 -Wall -s "$name" -o "$out/$name.vvp" \
        "$@" "$root/tests/logic/$name.sv" >"$log" 2>&1 \
        || { echo "$name: iverilog failed, see $log" >&2; return 1; }
    vvp -n "$out/$name.vvp" >>"$log" 2>&1 \
        || { echo "$name: vvp failed, see $log" >&2; return 1; }
    line=$(grep -E "^$key = [0-9]+$" "$log" | tail -n 1)
    [ -n "$line" ] || { echo "$name: no '$key' line, see $log" >&2; return 1; }
    echo "${line#"$key = "}"
}

status=0
sar="$root/rtl/sar_cal.sv"
a=$(count tb_sar_cal failures "$sar") || status=1
b=$(count tb_cosim failures "$sar" "$root/rtl/sar_cal_cosim.sv") || status=1
r=$(count tb_reset reset_unknowns "$sar") || status=1
[ "$status" -eq 0 ] && echo "failures = $((a + b))"
[ "$status" -eq 0 ] && echo "reset_unknowns = $r"
exit $status
