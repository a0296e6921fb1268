#!/usr/bin/env bash
# Run from the project root: tests/logic/run.sh [build folder]
set -euo pipefail

out=${1:-build/logic}
mkdir -p "$out"

benches/logic.sh tb_sumcolp_cal failures "$out" | tee "$out/figures.txt"
benches/logic.sh tb_sumcolp_cal_reset unknown_outputs "$out" | tee -a "$out/figures.txt"

grep -q '^failures = 0$' "$out/figures.txt"
grep -q '^unknown_outputs = 0$' "$out/figures.txt"
