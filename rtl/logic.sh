#!/usr/bin/env bash
# Icarus benches of the control logic, run from the project's root
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# Icarus starts every variable at X and nothing here randomises it, so a flop
# left without reset shows up as X.
run() {
    local bench=$1 figure=$2
    shift 2
    if ! iverilog -g2012 -Wall -Wno-timescale -s "$bench" -o "$out/$bench.vvp" "$@" \
            > "$out/$bench.compile.log" 2>&1; then
        cat "$out/$bench.compile.log" >&2
        echo "logic: $bench does not compile" >&2
        exit 1
    fi

    if ! timeout 300 vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
        tail -20 "$out/$bench.log" >&2
        echo "logic: $bench did not finish" >&2
        exit 1
    fi

    grep 'FAIL' "$out/$bench.log" | head -20 >&2 || true
    local lines
    lines=$(grep -cE "^$figure = [0-9]+$" "$out/$bench.log" || true)
    if [ "$lines" != 1 ]; then
        echo "logic: $bench printed $lines lines of $figure, not one" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$out/$bench.log"
}

run ctrl_tb failures rtl/ctrl_tb.sv rtl/ctrl.sv model/pgsh.sv
run ctrl_reset_tb unknown_outputs rtl/ctrl_reset_tb.sv rtl/ctrl.sv
