#!/usr/bin/env bash
# SAR control testbench in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# Build in the sign-off run's folder, or in a temporary one
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# Check the tools
for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "logic: $tool not found" >&2
        exit 1
    fi
done

# Compile the control, the model and the testbench
echo "logic: compiling in $work"
iverilog -g2012 -Wall -o "$work/sar_ctrl_tb.vvp" -s sar_ctrl_tb "$@" \
    "$root/rtl/sar_ctrl.sv" "$root/model/sar10_model.sv" "$root/logic/sar_ctrl_tb.sv"

# Run
echo "logic: running"
vvp -n "$work/sar_ctrl_tb.vvp"
