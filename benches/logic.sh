#!/bin/sh
set -u

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR"
    mkdir -p "$work" || exit 1
else
    work=$(mktemp -d) || exit 1
    trap 'rm -rf "$work"' EXIT
fi

if ! iverilog -g2012 -o "$work/tb_suntrim_ctrl.vvp" rtl/*.sv tests/logic/tb_suntrim_ctrl.sv; then
    echo "logic bench: compile failed" >&2
    exit 1
fi

vvp -n "$work/tb_suntrim_ctrl.vvp" > "$work/logic.log" 2>&1
status=$?

# the failures line counts only when the bench ran to its end
if [ "$status" -ne 0 ] || ! grep -Eq '^failures = [0-9]+$' "$work/logic.log"; then
    grep -v '^failures = ' "$work/logic.log" >&2
    echo "logic bench: vvp exited with $status or printed no failures line" >&2
    exit 1
fi

cat "$work/logic.log"
