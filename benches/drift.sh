#!/usr/bin/env bash
# ==============================================================================================
# drift.sh  residual offset at 85 C of a code found at 27 C
# ==============================================================================================
set -uo pipefail

hot_temp=85
repeat_max_uv=5
root=$PWD
deck=benches/drift.sp

fail() {
    echo "drift: $*" >&2
    exit 1
}

# ---- settings ----------------------------------------------------------------------------------

for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
[ -f "$deck" ] || fail "no $deck (run from the project root)"
folder=$(realpath "$SIGNOFF_DIR") || fail "no folder $SIGNOFF_DIR"
header=$(realpath "$SIGNOFF_HEADER") || fail "no header $SIGNOFF_HEADER"
cells=$(realpath "$SIGNOFF_NETLIST") || fail "no netlist $SIGNOFF_NETLIST"
cal_temp=$SIGNOFF_TEMP

# ---- netlist -----------------------------------------------------------------------------------

# expand FILE: the file with its .include lines replaced by the files they name, relative to it
expand() {
    local file=$1 dir line
    dir=$(dirname "$file")
    [ -f "$file" ] || fail "$file, included, does not exist"
    while IFS= read -r line || [ -n "$line" ]; do
        if [[ $line =~ ^\.include[[:space:]]+\"?([^\"[:space:]]+) ]]; then
            expand "$dir/${BASH_REMATCH[1]}" || return 1
        elif [[ ! $line =~ ^\.end[[:space:]]*$ ]]; then
            printf '%s\n' "$line"
        fi
    done < "$file"
}

# The co-simulated logic is named as $ROOT/path in sim_args. ngspice lowers the case of that
# path, so each run folder holds a link of a lower-case name, and the netlist names the link.
body=$(expand "$deck") || exit 1

# A subcircuit that the sign-off netlist defines (the drawn chain, extracted) is dropped from the
# expanded deck, whose own levels include its schematic.
defined=$(sed -n -E 's/^\.subckt[[:space:]]+([^[:space:]]+).*/\1/Ip' "$cells" | tr '[:upper:]' '[:lower:]')
body=$(awk -v names="$defined" '
    BEGIN { n = split(names, list, "\n"); for (i = 1; i <= n; i++) drop[list[i]] = 1 }
    tolower($1) == ".subckt" && (tolower($2) in drop) { skipping = 1; next }
    skipping && tolower($1) == ".ends" { skipping = 0; next }
    !skipping { print }
' <<< "$body") || fail "could not drop the sign-off netlist's subcircuits from $deck"
for name in $defined; do
    grep -qiE "^\.subckt[[:space:]]+$name([[:space:]]|\$)" <<< "$body" && fail "$name is still defined twice"
done
links=$(grep -o '\$ROOT/[^"]*' <<< "$body" | sort -u)
[ -n "$links" ] || fail "no co-simulated logic (\$ROOT/... in sim_args) in $deck"
while read -r target; do
    link=$(basename "$target" | tr '[:upper:]' '[:lower:]')
    [ -f "$root/${target#\$ROOT/}" ] || fail "no ${target#\$ROOT/} (make rtl builds it)"
    body=${body//"$target"/./$link}
done <<< "$links"
printf '%s\n' "$body" > "$folder/drift_netlist.sp"

# ---- one run -----------------------------------------------------------------------------------

# run NAME TEMP RESTORE CODE: one ngspice session in its own folder, and whole_post.py on it
run() {
    local name=$1 temp=$2 restore=$3 code=$4 dir=$folder/$1 bit
    mkdir -p "$dir"
    rm -f "$dir/whole.txt" "$dir/run.log" "$dir/post.log"
    while read -r target; do
        ln -sfn "$root/${target#\$ROOT/}" "$dir/$(basename "$target" | tr '[:upper:]' '[:lower:]')"
    done <<< "$links"

    {
        echo "* Siatrim drift bench, run $name"
        echo ".include \"$header\""
        echo ".include \"$cells\""
        echo ".include \"$folder/drift_netlist.sp\""
        echo ".temp $temp"
        echo ".param restore = $restore"
        for bit in 6 5 4 3 2 1 0; do
            echo ".param bit$bit = $(( (code >> bit) & 1 ))"
        done
        echo ".end"
    } > "$dir/run.sp"

    (cd "$dir" && stdbuf -oL ngspice -b run.sp > run.log 2>&1)
    local status=$?
    [ "$status" -eq 0 ] || fail "ngspice exited $status in run $name; see $dir/run.log"
    if grep -E -m 3 '^[[:space:]]*(Error|ERROR|Fatal)|error:|Timestep too small|simulation\(s\) aborted|mismatched XSPICE' \
        "$dir/run.log" >&2; then
        fail "ngspice failed in run $name; see $dir/run.log"
    fi
    local used
    used=$(sed -n -E 's/^Doing analysis at TEMP = ([-+0-9.eE]+).*/\1/p' "$dir/run.log" | sort -u)
    awk -v u="$used" -v t="$temp" 'BEGIN { exit !(u != "" && u !~ /\n/ && (u - t) ^ 2 < 1e-4) }' \
        || fail "run $name ran at '${used//$'\n'/ }' C, not at $temp C; see $dir/run.log"
    [ -s "$dir/whole.txt" ] || fail "run $name wrote no whole.txt"

    SIGNOFF_DIR=$dir python3 benches/whole_post.py > "$dir/post.log" 2>&1 \
        || { cat "$dir/post.log" >&2; fail "whole_post.py failed on run $name"; }
}

source benches/figure.sh

# ---- calibrate cold, restore hot, restore cold -------------------------------------------------

run cal "$cal_temp" 0 0
code=$(figure code "$folder/cal/run.log") || exit 1
[[ $code =~ ^[0-9]+$ ]] && [ "$code" -le 127 ] || fail "found code '$code' is not 0..127"

run hot "$hot_temp" 1 "$code"
run again "$cal_temp" 1 "$code"

for name in hot again; do
    held=$(figure code "$folder/$name/run.log") || exit 1
    [ "$held" = "$code" ] || fail "run $name held code $held, not the restored $code"
done

offset_cal=$(figure offset_mv "$folder/cal/post.log") || exit 1
offset_hot=$(figure offset_mv "$folder/hot/post.log") || exit 1
offset_again=$(figure offset_mv "$folder/again/post.log") || exit 1

# The restore at the corner's temperature must give the calibration run's offset again; else
# the runs did not share one mismatch draw, and the hot figure belongs to no sample.
repeat=$(awk -v a="$offset_again" -v c="$offset_cal" 'BEGIN { printf "%.4g", 1e3 * (a - c) }')
awk -v r="$repeat" -v m="$repeat_max_uv" 'BEGIN { exit !(r <= m && r >= -m) }' \
    || fail "the restore at $cal_temp C gave ${offset_again} mV, the calibration ${offset_cal} mV"

# ---- figures -----------------------------------------------------------------------------------

echo "code = $code"
echo "offset_cal_mv = $offset_cal"
echo "offset_again_mv = $offset_again"
echo "repeat_uv = $repeat"
awk -v h="$offset_hot" -v c="$offset_cal" 'BEGIN { printf "drift_mv = %.6g\n", h - c }'
echo "offset_mv = $offset_hot"
