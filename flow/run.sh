#!/usr/bin/env bash
# ============================================================================
# run.sh : tiavo_ctrl through the stock ORFS flow, then its figures
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/tiavo_ctrl/base
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
start=$(date +%s)

fail() { echo "flow: $1" >&2; [ -f "${2:-}" ] && tail -30 "$2" >&2; exit 1; }

# flow, from a clean work folder
# The flow's own `make lvs` fails on sky130hd as installed, so it is not run here.
rm -rf "$work"/{logs,objects,reports,results} "$work"/*.rpt "$work"/*.log
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  finish > "$work/flow.log" 2>&1 || fail "ORFS stopped" "$work/flow.log"

# workload: the logic bench's lock and spread cases, tiavo_ctrl traced alone
sim=$work/sim
mkdir -p "$sim"
printf '%s\n' '`verilator_config' 'tracing_off -scope "tiavo_logic_tb*"' \
  'tracing_on -scope "tiavo_logic_tb.u_model.u_ctrl*"' > "$sim/activity.vlt"
rtl=$(ls rtl/*.sv | grep -v '/tiavo_cosim.sv$')
verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style -Wno-TIMESCALEMOD \
  -Wno-STMTDLY --trace --build-jobs 2 --Mdir "$sim" --top-module tiavo_logic_tb \
  -o tiavo_logic_tb "$sim/activity.vlt" $rtl model/tiavo_ring_model.sv model/tiavo_model.sv \
  tb/tiavo_logic_tb.sv > "$sim/build.log" 2>&1 || fail "bench build failed" "$sim/build.log"
(cd "$sim" && ./tiavo_logic_tb +cases="$root/tests/cases" +vcd=tiavo_ctrl.vcd) \
  > "$sim/run.log" 2>&1 || fail "bench failed" "$sim/run.log"
grep -q '^failures = 0$' "$sim/run.log" || fail "bench cases failed" "$sim/run.log"

# timing, one corner a session, on the flow's SPEF
for corner in slow fast; do
  case $corner in
    slow) corner_lib=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) corner_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  CORNER=$corner CORNER_LIB=$corner_lib RESULTS=$results SDC=$root/flow/tiavo_ctrl.sdc \
    openroad -exit -no_init -no_splash -threads 2 flow/timing.tcl \
    >> "$work/timing.rpt" 2>&1 || fail "timing at $corner failed" "$work/timing.rpt"
done

# power at typical on the workload
python3 flow/activity.py "$sim/tiavo_ctrl.vcd" tiavo_logic_tb/u_model/u_ctrl \
  > "$sim/activity.tcl" || fail "no activity from the trace"
TYPICAL_LIB=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib RESULTS=$results \
  SDC=$root/flow/tiavo_ctrl.sdc VCD=$sim/tiavo_ctrl.vcd ACTIVITY=$sim/activity.tcl \
  openroad -exit -no_init -no_splash -threads 2 flow/power.tcl \
  > "$work/power.rpt" 2>&1 || fail "power report failed" "$work/power.rpt"

# figures
# CPU of the children, read in this shell because a subshell counts from zero
times > "$work/times.txt"
cpu=$(awk 'NR == 2 { n = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); n += a[1] * 60 + a[2] }
                     printf "%.0f", n }' "$work/times.txt")
echo "flow: $(( $(date +%s) - start )) s of wall time, $cpu s of CPU"
python3 flow/figures.py "$work/logs/sky130hd/tiavo_ctrl/base/5_2_route.log" \
  "$work/timing.rpt" "$work/power.rpt"
