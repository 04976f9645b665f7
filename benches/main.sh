#!/usr/bin/env bash
# ==============================================================================================
# main.sh  the main job: the whole circuit at typical, figures and plot
# ==============================================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

corner=tt_27C_1v20
out=build/run
run_dir=$out/spec/whole/$corner
png=doc/whole_tt.png
search_png=doc/search_tt.png

fail() {
    echo "main: $*" >&2
    exit 1
}

# ---- tools -------------------------------------------------------------------------------------

command -v signoff > /dev/null || fail "signoff is not on PATH"
if ! python3 -c 'import matplotlib' 2> /dev/null; then
    echo "main: installing matplotlib"
    python3 -m pip install --quiet matplotlib || fail "pip could not install matplotlib"
fi

# ---- build and run -----------------------------------------------------------------------------

make -s all || fail "the build failed"

# The nominal run alone: the whole rows hold mismatch samples, which CI draws.
signoff sim signoff/siatrim.toml whole --corner "$corner" --samples 0 --out "$out" -j 1
status=$?
[ -f "$run_dir/whole.txt" ] || fail "the run left no $run_dir/whole.txt (signoff sim exited $status)"

# ---- figures -----------------------------------------------------------------------------------

source benches/figure.sh

code=$(figure code "$run_dir/run.log") || exit 1
offset=$(figure offset_mv "$run_dir/post.log") || exit 1
duty=$(figure duty_pct "$run_dir/post.log") || exit 1
t_cal=$(figure t_cal_us "$run_dir/post.log") || exit 1

echo
echo "whole circuit, $corner, nominal, extracted chain"
printf '  found code          %s\n' "$code"
printf '  residual offset     %s mV\n' "$offset"
printf '  duty cycle          %s %%\n' "$duty"
printf '  calibration time    %s us\n' "$t_cal"

# ---- plot --------------------------------------------------------------------------------------

python3 scripts/plot_whole.py "$run_dir/whole.txt" "$png" \
    --title "Siatrim whole circuit, $corner, nominal (extracted chain)" || fail "the plot failed"
echo "  plot                $png"

python3 scripts/plot_search.py "$run_dir/search.txt" "$search_png" --until-us 10 \
    --title "Siatrim search, $corner, nominal (extracted chain)" || fail "the search plot failed"
echo "  plot                $search_png"

[ "$status" -eq 0 ] || fail "signoff sim exited $status"
