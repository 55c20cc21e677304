#!/usr/bin/env bash
# seatherm controller test in Icarus
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
build="$root/build/tests/ctrl"
mkdir -p "$build"

echo "compiling the controller test"
iverilog -g2012 -Wall -o "$build/tb.vvp" \
    "$root/rtl/seatherm_ctrl.sv" "$root/tests/ctrl/tb_seatherm_ctrl.sv"

echo "running the controller test"
vvp -n "$build/tb.vvp" | tee "$build/run.log"

# Require the closing line with no failures
grep -Eq '^[0-9]+ passed, 0 failed$' "$build/run.log"
