#!/usr/bin/env bash
# SAR control through the OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
    echo "usage: bash flow/run.sh FOLDER (or set SIGNOFF_DIR)" >&2
    exit 2
fi

# Check the tools and the kit
for tool in make yosys openroad klayout python3; do
    if ! command -v "$tool" > /dev/null; then
        echo "error: $tool not found" >&2
        exit 1
    fi
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "error: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi
if [ ! -d "${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" ]; then
    echo "error: PDK_ROOT does not hold the ihp-sg13g2 standard cells" >&2
    exit 1
fi

# Keep the run out of the sources
work=$(realpath -m "$work")
case "$work/" in
    "$root/build/"*) ;;
    "$root/"*)
        echo "error: $work lies in the source tree; give a folder outside it or under build/" >&2
        exit 2
        ;;
esac
mkdir -p "$work"

# Start from an empty run
design=ihp-sg13g2/sar_ctrl/base
for stage in logs objects reports results; do
    rm -rf "${work:?}/$stage/$design"
done

# Run the flow on two cores
log=$work/flow.log
echo "flow: running the OpenROAD flow in $work (log flow.log)"
if ! TMPDIR=/tmp make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "error: the flow failed; see $log" >&2
    exit 1
fi
echo "flow: finished, reading the reports"

# Print the figures
python3 "$root/flow/figures.py" "$work/reports/$design"
