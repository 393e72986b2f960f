#!/usr/bin/env bash
# Controller testbench in Verilator and reset test in Icarus; prints failures and unknown_outputs
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
cd "$out"

for tool in verilator iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "logic bench: $tool not found" >&2; exit 2; }
done

rtl=$root/rtl/coprail_ctrl.sv
tb=$root/rtl/tb

# A figure is read only from a summary line that the run printed last, so a run that stops early
# (a $fatal, a crash, the watchdog) gives no figure.
summary() {
    local log=$1 name=$2 line
    line=$(grep -v '^- ' "$log" | grep -v 'finish called at' | tail -n 1)
    if [[ ! $line =~ ^$name\ =\ [0-9]+$ ]]; then
        echo "logic bench: $log does not end with its $name line" >&2
        exit 1
    fi
    echo "$line"
}

# self-checking bench
rm -rf verilator
if ! verilator --binary --timing -Wno-fatal -Wno-TIMESCALEMOD --top-module coprail_ctrl_tb \
        -Mdir verilator -CFLAGS -O0 "$rtl" "$tb/coprail_plant.sv" "$tb/coprail_ctrl_tb.sv" \
        > verilator_build.log 2>&1; then
    echo "logic bench: Verilator build failed, see $out/verilator_build.log" >&2
    exit 1
fi
if ! ./verilator/Vcoprail_ctrl_tb > bench.log 2>&1; then
    echo "logic bench: the Verilator run failed, see $out/bench.log" >&2
    exit 1
fi
grep -E "^(FAIL|case )" bench.log >&2 || true
bench=$(summary bench.log failures)

# reset test
if ! iverilog -g2012 -o reset.vvp "$rtl" "$tb/coprail_reset_tb.sv" > iverilog_build.log 2>&1; then
    echo "logic bench: Icarus build failed, see $out/iverilog_build.log" >&2
    exit 1
fi
if ! vvp -n reset.vvp > reset.log 2>&1; then
    echo "logic bench: the Icarus run failed, see $out/reset.log" >&2
    exit 1
fi
grep "^FAIL" reset.log >&2 || true
reset=$(summary reset.log unknown_outputs)

echo "$bench"
echo "$reset"
