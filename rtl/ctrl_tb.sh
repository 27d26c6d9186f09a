#!/usr/bin/env bash
# ============================================================================
# ctrl_tb.sh  dsm_ctrl testbench in Icarus
# ============================================================================
set -euo pipefail

work=${SIGNOFF_DIR:-build/ctrl_tb}
mkdir -p "$work"

# ---------------------------------------------------------------- model gain
# 68.5 dB over the whole swing, the typical op-amp gain at mid-swing.
printf '%s\n' "-0.8 68.5" "0.8 68.5" > "$work/gain.txt"

# ---------------------------------------------------------------- compile
# The testbench comes first so that its timescale reaches the other files.
iverilog -g2012 -Pctrl_tb.GAIN_TABLE="\"$work/gain.txt\"" -o "$work/ctrl_tb.vvp" \
    rtl/ctrl_tb.sv rtl/dsm_ctrl.sv model/dsm_model.sv

# ---------------------------------------------------------------- simulate
vvp -n "$work/ctrl_tb.vvp" > "$work/ctrl_tb.log"
grep -v -E '^(failures|unknown_outputs) = ' "$work/ctrl_tb.log" >&2 || true

# ---------------------------------------------------------------- figures
# A run that ends without both figures did not finish its sequence.
figures=$(grep -E '^(failures|unknown_outputs) = [0-9]+$' "$work/ctrl_tb.log" || true)
if [ "$(printf '%s\n' "$figures" | grep -c ' = ')" -ne 2 ]; then
    echo "ctrl_tb.sh: the testbench printed no figures" >&2
    exit 1
fi
printf '%s\n' "$figures"
