#!/usr/bin/env bash
# ==============================================================================
# logic.sh    Calibration logic bench and reset test in Icarus
# ==============================================================================
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/logic_tb.vvp" benches/logic_tb.sv rtl/calibration.sv \
    > "$out/iverilog.log" 2>&1 || { cat "$out/iverilog.log" >&2; exit 1; }
vvp -n "$out/logic_tb.vvp" > "$out/vvp.log" 2>&1 || { cat "$out/vvp.log" >&2; exit 1; }

# each figure must be there exactly once, or the run fails
for figure in failures reset_unknowns cases; do
    count=$(grep -c "^$figure = [0-9]*$" "$out/vvp.log" || true)
    [ "$count" -eq 1 ] || { echo "logic bench: $figure printed $count times" >&2; exit 1; }
done
grep -v "^\(failures\|reset_unknowns\|cases\) = " "$out/vvp.log" >&2 || true
grep "^\(failures\|reset_unknowns\|cases\) = " "$out/vvp.log"
