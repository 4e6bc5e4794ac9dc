#!/usr/bin/env bash
# =============================================================================
# logic.sh        controller bench and reset test in Icarus
# =============================================================================
set -uo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
status=0

# A figure is printed only from a log that ends with the bench's completion
# line, so a bench that stops early can never report zero.
run_bench() {
    local name=$1 top=$2 bench=$3 figure=$4
    local log="$out/$name.log"

    if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" -s "$top" \
            "$bench" rtl/dsm2_ctrl.sv model/dsm2_model.sv > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        echo "$name: compile failed" >&2
        status=1
        return
    fi

    if ! vvp -n "$out/$name.vvp" > "$log" 2>&1; then
        echo "$name: vvp exited with an error, log in $log" >&2
        status=1
        return
    fi

    if ! grep -qx "$name complete" "$log"; then
        echo "$name: no completion line, log in $log" >&2
        status=1
        return
    fi

    if [ "$(grep -cE "^$figure = [0-9]+\$" "$log")" != 1 ]; then
        echo "$name: no single $figure line, log in $log" >&2
        status=1
        return
    fi

    grep -vE "^($figure = |$name complete\$)" "$log" | grep -v '\$finish called'
    grep -E "^$figure = [0-9]+\$" "$log"
}

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
run_bench logic_bench tb_dsm2_ctrl       tb/tb_dsm2_ctrl.sv       failures
run_bench logic_reset tb_dsm2_ctrl_reset tb/tb_dsm2_ctrl_reset.sv reset_unknowns

exit "$status"
