#!/usr/bin/env bash
# Run from the project root: tests/logic/run.sh [build folder]
set -euo pipefail

out=${1:-build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/tb_sumcolp_cal.vvp" rtl/sumcolp_cal.sv tests/logic/tb_sumcolp_cal.sv
vvp -n "$out/tb_sumcolp_cal.vvp" | tee "$out/tb_sumcolp_cal.log"

# The closing line is checked besides the exit code, so a bench that stops early also fails.
grep -Eq '^[0-9]+ passed, 0 failed$' "$out/tb_sumcolp_cal.log"
