#!/usr/bin/env bash
# ============================================================================
# logic.sh : self-checking bench and reset test of the control in Icarus
# ============================================================================
set -euo pipefail

dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir"
iverilog -g2012 -Wall -o "$dir/logic_bench.vvp" \
    bench/logic_bench.sv bench/control_bench.sv rtl/conversion_control.sv
vvp -n "$dir/logic_bench.vvp" | tee "$dir/logic_bench.log"

# both figures must come from this run
for name in failures unknown_outputs; do
    grep -q "^$name = [0-9][0-9]*$" "$dir/logic_bench.log" \
        || { echo "logic.sh: no figure $name in $dir/logic_bench.log" >&2; exit 1; }
done
