#!/bin/sh
set -u

root=$(pwd)
work="$root/build/flow"
variant=suntrim
timeout_seconds=1200

: "${FLOW_HOME:?FLOW_HOME is not set}"
[ -f "$root/flow/config.mk" ] || { echo "flow: run from the project root" >&2; exit 1; }
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work"
mkdir -p "$work" || exit 1

# KLayout's DRC runs on one thread, where the stock deck asks for four
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" \
    > "$work/sky130hd_one_thread.lydrc" || exit 1

# ORFS writes some files into the working folder, so it runs from the build folder
start=$(date +%s)
( cd "$work" && timeout "$timeout_seconds" make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" SUNTRIM_ROOT="$root" \
    WORK_HOME="$work" FLOW_VARIANT="$variant" NUM_CORES=2 \
    finish drc ) > "$work/flow.log" 2>&1
status=$?
echo "flow: make exited with $status after $(( $(date +%s) - start )) s" >&2
if [ "$status" -ne 0 ]; then
    tail -40 "$work/flow.log" >&2
    exit 1
fi

exec "$root/.venv/bin/python" "$root/flow/figures.py" \
    --reports "$work/reports/sky130hd/suntrim_ctrl/$variant" \
    --logs "$work/logs/sky130hd/suntrim_ctrl/$variant"
