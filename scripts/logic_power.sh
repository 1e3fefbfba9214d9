#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
results=build/flow/results/sky130hd/sar_logic/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for file in 6_final.v 6_final.sdc 6_final.spef; do
  test -s "$results/$file" || { echo "logic_power: $results/$file is missing" >&2; exit 1; }
done

# GATE-LEVEL CONVERSIONS
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/flow/power_tb.vvp \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" \
  model/mahsar_model.sv flow/power_tb.sv
for mode in fast low; do
  if [ $mode = fast ]; then period=41.6667; lp=0; else period=166.6667; lp=1; fi
  rm -f build/flow/power_$mode.vcd build/flow/power_$mode.rpt
  vvp -n build/flow/power_tb.vvp +model_params=benches/model_ideal.params +model_seed=1 \
    +period_ns=$period +lp=$lp +vcd=build/flow/power_$mode.vcd > build/flow/power_$mode.sim.log
  test -s build/flow/power_$mode.vcd

  # OPENSTA
  POWER_RESULTS=$results POWER_PERIOD_NS=$period POWER_VCD=build/flow/power_$mode.vcd \
    POWER_REPORT=build/flow/power_$mode.rpt sta -no_splash -exit flow/power.tcl > build/flow/power_$mode.sta.log 2>&1
  # Every pin must take its activity from the VCD, none a default.
  grep -Eq "^vcd +[1-9][0-9]*$" build/flow/power_$mode.sta.log &&
    grep -Eq "^unannotated +0$" build/flow/power_$mode.sta.log ||
    { echo "logic_power: pins without VCD activity, see build/flow/power_$mode.sta.log" >&2; exit 1; }
done
python3 -m meas.flow --power build/flow/power_fast.rpt build/flow/power_low.rpt
