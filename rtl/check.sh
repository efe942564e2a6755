#!/bin/sh
# Byte logic checks
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
build=${1:-"$root/build/rtl"}
mkdir -p "$build"
cd "$root"

# compile with Icarus
echo "iverilog: compiling rtl/*.sv"
iverilog -g2012 -Wall -o "$build/heiss_logic.vvp" rtl/*.sv > "$build/iverilog.log" 2>&1 || {
    cat "$build/iverilog.log"
    exit 1
}
if [ -s "$build/iverilog.log" ]; then
    cat "$build/iverilog.log"
    echo "iverilog: warnings above"
    exit 1
fi

# synthesise with Yosys
echo "yosys: synthesising heiss_logic"
yosys -q -l "$build/yosys.log" -p "read_slang rtl/*.sv; synth -top heiss_logic; stat" >/dev/null
if grep -qi "latch inferred\|\$_DLATCH" "$build/yosys.log"; then
    echo "yosys: latch inferred"
    exit 1
fi
cells=$(sed -n '/^3\. Printing statistics/,$p' "$build/yosys.log" | awk '$2 == "cells" { print $1; exit }')
echo "cells = $cells"

# run the reset test
echo "reset test: running"
iverilog -g2012 -Wall -o "$build/reset_tb.vvp" rtl/*.sv tests/logic/heiss_logic_reset_tb.sv
vvp -n "$build/reset_tb.vvp" > "$build/reset_tb.log"
cat "$build/reset_tb.log"
grep -q "^unknown_outputs = 0$" "$build/reset_tb.log"
