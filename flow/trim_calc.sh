#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/trim_calc/base
flow_minutes=25
sta_minutes=5

fail() {
  echo "trim_calc.sh: $*" >&2
  exit 1
}

ran() {
  local status=$1 what=$2 log=$3
  if [ "$status" -eq 124 ]; then
    fail "$what timed out (log: ${log#$root/})"
  elif [ "$status" -ne 0 ]; then
    tail -n 20 "$log" >&2
    fail "$what failed with status $status (log: ${log#$root/})"
  fi
}

# tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
slow_lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib
for tool in make openroad python3 timeout; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for lib in "$slow_lib" "$fast_lib"; do
  [ -f "$lib" ] || fail "missing Liberty $lib"
done

# clear the last run, so that no stale report is read
rm -rf "$work" || fail "can't clear ${work#$root/}"
mkdir -p "$work" || fail "can't make ${work#$root/}"

# stock flow, synthesis to final
# a calling make's flags and variables are dropped, because they would reach the flow's own make
(
  cd "$work" &&
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES \
      timeout "${flow_minutes}m" make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      > "$work/flow.log" 2>&1
)
ran $? "the flow" "$work/flow.log"

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# timing, one corner a session
mkdir -p "$work/sta"
for corner in slow fast; do
  case $corner in
    slow) lib=$slow_lib ;;
    fast) lib=$fast_lib ;;
  esac
  rm -f "$work/sta/$corner.txt"
  FLOW_RESULTS=$results STA_LIBERTY=$lib STA_SDC=$root/flow/trim_calc.sdc \
    STA_FIGURES=$work/sta/$corner.txt \
    timeout "${sta_minutes}m" openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" \
    > "$work/sta/$corner.log" 2>&1
  ran $? "timing at the $corner corner" "$work/sta/$corner.log"
done

# figures
python3 "$root/flow/read_flow.py" \
  --drc-report "$work/reports/ihp-sg13g2/trim_calc/base/5_route_drc.rpt" \
  --route-log "$work/logs/ihp-sg13g2/trim_calc/base/5_2_route.log" \
  --slow "$work/sta/slow.txt" \
  --fast "$work/sta/fast.txt" \
  || fail "the reports could not be read"
