#!/usr/bin/env bash
# Run from the project root: benches/logic.sh TESTBENCH FIGURE [build folder]
set -euo pipefail

bench=$1
figure=$2
out=${3:-${SIGNOFF_DIR:-build/logic}}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/$bench.vvp" rtl/sumcolp_cal.sv "tests/logic/$bench.sv"
vvp -n "$out/$bench.vvp" > "$out/$bench.log" || { tail -20 "$out/$bench.log" >&2; exit 1; }

grep '^FAIL' "$out/$bench.log" | head -20 >&2 || true

# The testbench prints its figures last, so a run that stops early prints none.
grep -Eq "^$figure = [0-9]+\$" "$out/$bench.log" || { echo "$bench printed no $figure" >&2; exit 1; }
grep -E '^[a-z_]+ = [0-9]+$' "$out/$bench.log"
