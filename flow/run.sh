#!/usr/bin/env bash
# Runs the controller through the stock flow into build/flow and prints its figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
python=${PYTHON:-python3}

# KURAS_RTL=path runs another copy of the RTL
rtl=${KURAS_RTL:-$root/rtl/kuras_ctrl.sv}
test -s "$rtl" || { echo "no RTL at $rtl" >&2; exit 1; }
export KURAS_ROOT=$root KURAS_RTL=$rtl

# from source every time
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1 || {
  tail -n 30 flow.log >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
}

# one corner at a time
results=$work/results/ihp-sg13g2/kuras_ctrl/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIBERTY=$liberty RESULTS=$results SDC=$root/flow/kuras_ctrl.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 || {
    tail -n 20 "sta_$corner.log" >&2
    echo "OpenSTA failed at $corner" >&2
    exit 1
  }
done

# layout figures from the final database
openroad -no_init -no_splash -exit "$root/flow/area.tcl" > area.log 2>&1 || {
  tail -n 20 area.log >&2
  echo "area report failed" >&2
  exit 1
}

cd "$root"
exec "$python" -m kuras.flow "$work"
