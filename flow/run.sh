#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/rivane_decode/base
reports=$work/reports/ihp-sg13g2/rivane_decode/base
logs=$work/logs/ihp-sg13g2/rivane_decode/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# the number that ends the last line of a file to match a pattern
last_number() {
  local line value
  line=$(grep -E "$2" "$1" | tail -n 1) || fail "no line '$2' in $1"
  value=${line##* }
  value=${value%.}
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no number at the end of '$line' in $1"
  echo "$value"
}

# FLOW
# The outer make's flags and variables must not reach the flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 route \
  > "$work/flow.log" 2>&1 || fail "flow stopped, see build/flow/flow.log"

# PARASITICS
[[ -f $results/5_route.odb ]] || fail "missing $results/5_route.odb"
(
  cd "$work"
  ROUTED_ODB=$results/5_route.odb ROUTED_SPEF=$work/5_route.spef \
    RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
    openroad -no_init -no_splash -exit "$root/flow/extract.tcl"
) > "$work/extract.log" 2>&1 || fail "extraction failed, see build/flow/extract.log"
[[ -s $work/5_route.spef ]] || fail "missing $work/5_route.spef"

# TIMING
# one corner loaded in each openroad run, setup at slow and hold at fast, with the SDC's derates
slack() {
  (
    cd "$work"
    TIMING_LIB=$kit_lib/$2 TIMING_SIDE=$3 TIMING_SDC=$root/flow/rivane_decode.sdc \
      ROUTED_ODB=$results/5_route.odb ROUTED_SPEF=$work/5_route.spef \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl"
  ) > "$work/timing_$1.log" 2>&1 || fail "timing at $1 failed, see build/flow/timing_$1.log"
  last_number "$work/timing_$1.log" '^worst_slack_ns '
}
setup=$(slack slow sg13g2_stdcell_slow_1p08V_125C.lib max)
hold=$(slack fast sg13g2_stdcell_fast_1p32V_m40C.lib min)

# ROUTING VIOLATIONS
# The router's report lists what its last pass left, and its log gives the count.
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"
[[ -f $logs/5_2_route.log ]] || fail "missing $logs/5_2_route.log"
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
counted=$(last_number "$logs/5_2_route.log" '^\[INFO DRT-0199\] +Number of violations = ')
[[ $counted =~ ^[0-9]+$ ]] || fail "violation count '$counted' is not a whole number"
[[ $listed == "$counted" ]] || fail "route report lists $listed violations, router log counts $counted"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $counted"
