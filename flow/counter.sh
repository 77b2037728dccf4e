#!/usr/bin/env bash
# ----------------------------------------------------------------------
# counter.sh  Counter through the ORFS flow, timed per corner
# ----------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=ihp-sg13g2
design=ttd_counter
variant=base
work=$root/build/flow
results=$work/results/$platform/$design/$variant
reports=$work/reports/$platform/$design/$variant
logs=$work/logs/$platform/$design/$variant
liberty=$flow_home/platforms/$platform/lib

fail() {
  echo "counter_flow: $*" >&2
  exit 1
}

for tool in make yosys openroad sta python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -f "$flow_home/Makefile" ] || fail "no ORFS flow at $flow_home (set FLOW_HOME)"

# ======================================================================
# Flow
# ======================================================================

# Results of an earlier run must never be timed, so the work folder
# starts empty.
rm -rf "$work"
mkdir -p "$work"

# Two threads at most, because CI runs the flow beside the benches.
make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT="$variant" \
  NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || fail "ORFS flow failed, see $work/flow.log"

# ======================================================================
# Timing, one corner a session
# ======================================================================

for corner in slow fast; do
  case $corner in
    slow) library=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) library=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_CORNER=$corner \
  STA_LIBERTY=$library \
  STA_NETLIST=$results/6_final.v \
  STA_SPEF=$results/6_final.spef \
  STA_SDC=$root/flow/counter.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at $corner, see $work/sta_$corner.log"
done

# ======================================================================
# Figures
# ======================================================================

PYTHONPATH=$root/python${PYTHONPATH:+:$PYTHONPATH} python3 -m mestau.flowreport \
  --route "$logs/5_2_route.log" \
  --drc "$reports/5_route_drc.rpt" \
  slow="$work/sta_slow.log" \
  fast="$work/sta_fast.log"
