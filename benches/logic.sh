#!/usr/bin/env bash
# ==============================================================================================
# logic.sh  the search logic's reset test and self-checking bench
# ==============================================================================================
set -uo pipefail

fail() {
    echo "logic: $*" >&2
    exit 1
}

# ---- settings ----------------------------------------------------------------------------------

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
folder=$(realpath "$SIGNOFF_DIR") || fail "no folder $SIGNOFF_DIR"
command -v iverilog > /dev/null || fail "iverilog is not installed"
command -v vvp > /dev/null || fail "vvp is not installed"

root=$PWD
logic=$root/rtl/sar_cal.sv
model=$root/model/siatrim.sv
reset_test=$root/tests/logic/sar_cal_reset.sv
bench=($root/tests/logic/search_case.sv $root/tests/logic/logic_bench.sv)
for file in "$logic" "$model" "$reset_test" "${bench[@]}"; do
    [ -f "$file" ] || fail "no $file (run from the project root)"
done

# ---- one test ----------------------------------------------------------------------------------

# run NAME FIGURE SOURCES...: compiles and runs one test in its own folder and prints its figure,
# which must appear exactly once after a $finish
run() {
    local name=$1 figure=$2 dir=$folder/$1 lines
    shift 2
    mkdir -p "$dir"

    iverilog -g2012 -o "$dir/$name.vvp" "$@" > "$dir/compile.log" 2>&1 || {
        cat "$dir/compile.log" >&2
        fail "$name does not compile"
    }

    (cd "$dir" && vvp -n "$name.vvp") > "$dir/run.log" 2>&1 || {
        tail -n 20 "$dir/run.log" >&2
        fail "$name stopped with an error"
    }
    grep -E '^(FAIL|case|majority)' "$dir/run.log"
    grep -q '\$finish called' "$dir/run.log" || fail "$name did not reach its end"

    lines=$(grep -cE "^$figure = [0-9]+\$" "$dir/run.log")
    [ "$lines" -eq 1 ] || fail "$name printed $figure $lines times"
    grep -E "^$figure = [0-9]+\$" "$dir/run.log"
}

# ---- tests -------------------------------------------------------------------------------------

run reset reset_unknowns "$logic" "$reset_test"
run bench bench_failures "$logic" "$model" "${bench[@]}"
