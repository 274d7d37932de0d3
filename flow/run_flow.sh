#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-${1:-}}
[ -n "$run" ] || fail "usage: flow/run_flow.sh RUN_FOLDER (or set SIGNOFF_DIR)"
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || fail "FLOW_HOME does not name the OpenROAD flow"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

run=$(realpath -m "$run")
flow_home=$(realpath "$FLOW_HOME")
case "$run/" in
  "$flow_home"/*) fail "the run folder must lie outside FLOW_HOME" ;;
esac
mkdir -p "$run"

# FLOW
# The flow is incremental, so results of an earlier run in the same folder
# are removed first to avoid reporting a stale layout.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
cd "$run"
make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$run" NUM_CORES=1 > flow.log 2>&1 ||
  { tail -n 30 flow.log >&2; fail "the flow failed, see $run/flow.log"; }

results=$run/results/sky130hd/lm_trim/base
logs=$run/logs/sky130hd/lm_trim/base
reports=$run/reports/sky130hd/lm_trim/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "missing $file"
done
[ -e "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# ROUTING VIOLATIONS
# The router logs a count after every iteration, and its report lists the
# violations left at the end. Both must agree.
violations=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$listed" -eq "$violations" ] ||
  fail "the router logged $violations violations and its report lists $listed"

# TIMING
# Each corner gets its own session with only its library and its RC rules.
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
report_corner() {
  REPORT_CORNER=$1 REPORT_LIB=${libs}__$2.lib REPORT_RCX=$rules.$3.calibre \
    REPORT_ODB=$results/6_final.odb REPORT_SDC=$root/flow/lm_trim.sdc REPORT_DIR=$run \
    openroad -no_init -threads 1 -exit "$root/flow/report.tcl" > "sta_$1.log" 2>&1 ||
    { tail -n 20 "sta_$1.log" >&2; fail "timing at the $1 corner failed, see $run/sta_$1.log"; }
}
report_corner slow ss_100C_1v60 max
report_corner fast ff_n40C_1v95 min

# FIGURES
number='-?[0-9]+(\.[0-9]+)?'
figures="route_violations = $violations"
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  line=$(grep -h -E "^$name = $number\$" sta_slow.log sta_fast.log | tail -n 1 || true)
  [ -n "$line" ] || fail "no $name in the timing logs"
  figures+=$'\n'"$line"
done
echo "$figures"
