#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -o "$work/fsm_reset.vvp" -s fsm_reset \
    "$root/rtl/cal_fsm.sv" "$root/tests/fsm/fsm_reset.sv" > "$work/fsm_reset.build.log" 2>&1 || {
    cat "$work/fsm_reset.build.log" >&2
    exit 1
}

vvp -n "$work/fsm_reset.vvp" > "$work/fsm_reset.log" 2>&1 || {
    cat "$work/fsm_reset.log" >&2
    exit 1
}

# the bench prints per-seed detail into the log, and the figure alone goes out
grep -E '^unknown_outputs = [0-9]+$' "$work/fsm_reset.log" || {
    cat "$work/fsm_reset.log" >&2
    exit 1
}
