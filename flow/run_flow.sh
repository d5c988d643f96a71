#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh                       vitreg_cal through the stock ORFS flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
pdk=${PDK_ROOT:-/opt/pdk}
liberty=$pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

for tool in make yosys openroad sta python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME holds no ORFS Makefile" >&2; exit 1; }
for view in ss_100C_1v60 ff_n40C_1v95; do
  [ -f "$liberty/sky130_fd_sc_hd__$view.lib" ] || { echo "flow: no Liberty view $view" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Synthesis to routing
# ------------------------------------------------------------------------------

# The flow starts from an empty folder each time, so no stale result can
# stand in for a failed step. Settings of a calling make are dropped, because
# ORFS would read them as its own.
rm -rf "$work"
mkdir -p "$work"
results=$work/results/sky130hd/vitreg_cal/base
logs=$work/logs/sky130hd/vitreg_cal/base
reports=$work/reports/sky130hd/vitreg_cal/base

start=$SECONDS
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" VITREG_ROOT="$root" \
    PDK_ROOT="$pdk" NUM_CORES=2 "$results/6_final.v" > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log" >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }
for file in 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || { echo "flow: ORFS wrote no $file" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Timing, one corner loaded at a time
# ------------------------------------------------------------------------------

declare -A views=([slow]=ss_100C_1v60 [fast]=ff_n40C_1v95)
for corner in slow fast; do
  FLOW_STA_CORNER=$corner \
  FLOW_STA_LIBERTY=$liberty/sky130_fd_sc_hd__${views[$corner]}.lib \
  FLOW_STA_NETLIST=$results/6_final.v \
  FLOW_STA_SPEF=$results/6_final.spef \
  FLOW_STA_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -threads 1 -exit "$root/flow/sta_corner.tcl" \
    > "$work/sta_$corner.log" 2>&1 \
    || { echo "flow: OpenSTA failed at the $corner corner, see $work/sta_$corner.log" >&2; exit 1; }
done
echo "flow: ORFS and OpenSTA took $((SECONDS - start)) s"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 "$root/flow/flow_report.py" \
  --route-metrics "$logs/5_2_route.json" \
  --drc-report "$reports/5_route_drc.rpt" \
  --sta-slow "$work/sta_slow.log" \
  --sta-fast "$work/sta_fast.log"
