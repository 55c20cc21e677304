#!/usr/bin/env bash
# seatherm controller tests in Icarus and Verilator
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
build="$root/build/tests/ctrl"
mkdir -p "$build"

rtl="$root/rtl/seatherm_ctrl.sv"
ungated="$root/tests/ctrl/seatherm_ctrl_ungated.sv"
lockstep="$root/tests/ctrl/tb_lockstep.sv"

echo "compiling the controller test"
iverilog -g2012 -Wall -o "$build/tb.vvp" "$rtl" "$root/tests/ctrl/tb_seatherm_ctrl.sv"

echo "running the controller test"
vvp -n "$build/tb.vvp" | tee "$build/run.log"

# Require the closing line with no failures
grep -Eq '^[0-9]+ passed, 0 failed$' "$build/run.log"

# Compare the gated controller with the ungated one at every pin, twice a cycle
echo "lockstep test in Icarus"
iverilog -g2012 -Wall -o "$build/lockstep.vvp" "$rtl" "$ungated" "$lockstep"
vvp -n "$build/lockstep.vvp" | tee "$build/lockstep_icarus.log"
grep -Eq '^[0-9]+ checks, 0 mismatches$' "$build/lockstep_icarus.log"

echo "lint and lockstep test in Verilator"
verilator --lint-only -Wall -Wno-DECLFILENAME --top-module seatherm_ctrl "$rtl"
rm -rf "$build/verilator"
verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module tb_lockstep \
    -Mdir "$build/verilator" "$rtl" "$ungated" "$lockstep" > "$build/verilator_build.log" 2>&1 \
    || { tail -20 "$build/verilator_build.log"; exit 1; }
"$build/verilator/Vtb_lockstep" | tee "$build/lockstep_verilator.log"
grep -Eq '^[0-9]+ checks, 0 mismatches$' "$build/lockstep_verilator.log"
