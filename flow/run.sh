#!/usr/bin/env bash
# ==============================================================================================
# run.sh  search logic through ORFS, with its sign-off figures
# ==============================================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
cores=${FLOW_CORES:-3}

fail() { echo "flow: $*" >&2; exit 1; }

command -v openroad >/dev/null || fail "openroad not found"
command -v yosys    >/dev/null || fail "yosys not found"
[ -d "${FLOW_HOME:-}" ]        || fail "FLOW_HOME does not name the ORFS flow ('${FLOW_HOME:-}')"

# ---- private home ----------------------------------------------------------------------------
# KLayout and Yosys write into HOME and the XDG folders, which CI leaves empty.
rm -rf "$work/orfs" "$work/home"
mkdir -p "$work/orfs" "$work/home/tmp" "$work/home/config" "$work/home/cache" "$work/home/data"
export HOME=$work/home TMPDIR=$work/home/tmp
export XDG_CONFIG_HOME=$work/home/config XDG_CACHE_HOME=$work/home/cache XDG_DATA_HOME=$work/home/data

# ---- flow ------------------------------------------------------------------------------------
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs"
      NUM_CORES="$cores")

start=$SECONDS
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  "${orfs[@]}" "$stage" > "$work/make_$stage.log" 2>&1 ||
    { tail -n 30 "$work/make_$stage.log"; fail "stage $stage failed, log in $work/make_$stage.log"; }
done
echo "flow: stages done in $((SECONDS - start)) s"

results=$work/orfs/results/ihp-sg13g2/sar_cal/base
reports=$work/orfs/reports/ihp-sg13g2/sar_cal/base
logs=$work/orfs/logs/ihp-sg13g2/sar_cal/base
[ -s "$results/6_final.odb" ] || fail "no 6_final.odb"

# ---- routing violations ----------------------------------------------------------------------
# The detailed router's last count in its log; its report lists each violation left.
route_log=$logs/5_2_route.log
[ -s "$route_log" ] || fail "no detailed routing log"
violations=$(grep -E 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/')
[ -n "$violations" ] || fail "no violation count in $route_log"
if [ -s "$reports/5_route_drc.rpt" ]; then
  listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
  [ "$listed" -eq "$violations" ] || fail "router log says $violations violations, report lists $listed"
fi

# ---- one session a corner --------------------------------------------------------------------
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A view=(
  [slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
  [typ]=$lib/sg13g2_stdcell_typ_1p20V_25C.lib
)
for corner in slow fast typ; do
  FLOW_RESULTS=$results FLOW_LIB=${view[$corner]} FLOW_SDC=$root/flow/sar_cal.sdc \
  FLOW_SPEF=$work/$corner.spef \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/report.tcl" \
    > "$work/sta_$corner.log" 2>&1 || { tail -n 30 "$work/sta_$corner.log"; fail "timing at $corner failed"; }
done

figure() {
  local value
  value=$(grep -E "^$2 = -?[0-9.]+$" "$work/sta_$1.log" | tail -n 1 | awk '{print $3}')
  [ -n "$value" ] || fail "no $2 in the $1 corner's report"
  echo "$value"
}

# Any unconstrained endpoint, unclocked register or crash in a report voids its figures.
for corner in slow fast typ; do
  ! grep -Eq '^(Error|\[ERROR)|Warning: There (is|are) [0-9]+ ' "$work/sta_$corner.log" ||
    fail "the $corner corner's report has errors or unconstrained points, see $work/sta_$corner.log"
done

# ---- figures ---------------------------------------------------------------------------------
# Each figure is read first, so that a missing one stops the run here.
setup_slow=$(figure slow setup_slack_ns)
setup_fast=$(figure fast setup_slack_ns)
hold_slow=$(figure slow hold_slack_ns)
hold_fast=$(figure fast hold_slack_ns)
electrical_slow=$(figure slow electrical_violations)
electrical_fast=$(figure fast electrical_violations)
area=$(figure typ cell_area_um2)
die_area=$(figure typ die_area_um2)
power=$(figure typ power_uw)

setup=$(printf '%s\n' "$setup_slow" "$setup_fast" | sort -g | head -n 1)
hold=$(printf '%s\n' "$hold_slow" "$hold_fast" | sort -g | head -n 1)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "electrical_violations = $((electrical_slow + electrical_fast))"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "area_um2 = $area"
echo "die_area_um2 = $die_area"
echo "power_uw = $power"
echo "run_s = $((SECONDS - start))"
