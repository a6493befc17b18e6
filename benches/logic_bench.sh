#!/bin/bash
# Icarus testbenches of the scan logic RTL, printing failed checks and outputs left unknown after reset
set -eu

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# The clock gate is simulated with the kit's own functional model
kit="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
cells=(-DFUNCTIONAL -DUNIT_DELAY= -l "$kit/primitives.v" -l "$kit/sky130_fd_sc_hd.v")

for file in rtl/scan_logic.sv tests/logic/scan_logic_tb.sv tests/logic/scan_logic_reset_tb.sv \
        tests/logic/scan_logic_awake_race_tb.sv \
        "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"; do
    if [ ! -f "$file" ]; then
        echo "logic_bench: $file not found (run from the project root with PDK_ROOT set)" >&2
        exit 1
    fi
done

# Compile and run one bench, then print the value of its figure line
run_bench() {
    local top=$1 source=$2 figure=$3
    local log="$out/$top.log"
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/$top.vvp" -s "$top" rtl/scan_logic.sv "$source" \
            "${cells[@]}" > "$out/$top.compile.log" 2>&1; then
        cat "$out/$top.compile.log" >&2
        echo "logic_bench: $top did not compile" >&2
        return 1
    fi
    if ! vvp -n "$out/$top.vvp" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "logic_bench: $top did not finish" >&2
        return 1
    fi
    local values
    values=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
    if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
        tail -n 20 "$log" >&2
        echo "logic_bench: $top printed no single '$figure' line" >&2
        return 1
    fi
    printf '%s\n' "$values"
}

failures=$(run_bench scan_logic_tb tests/logic/scan_logic_tb.sv failures)
race=$(run_bench scan_logic_awake_race_tb tests/logic/scan_logic_awake_race_tb.sv failures)
unknown=$(run_bench scan_logic_reset_tb tests/logic/scan_logic_reset_tb.sv unknown_outputs)

echo "failures = $((failures + race))"
echo "unknown_outputs = $unknown"
