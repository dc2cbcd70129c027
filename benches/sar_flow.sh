#!/usr/bin/env bash
# trim_sar through the stock flow, timed at the slow and fast corners
set -uo pipefail

out=$(realpath -m "${SIGNOFF_DIR:-build/sar_flow_bench}")
work="$out/flow"
design="sky130hd/trim_sar/base"
liberty_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
mkdir -p "$out"

# run the flow from the RTL
start=$SECONDS
bash flow/run.sh "$work" || exit 1
echo "flow took $((SECONDS - start)) s"

results="$work/results/$design"
for file in 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || { echo "Error: the flow left no $results/$file"; exit 1; }
done

# time each corner in a session of its own, with the 5 percent derate in timing.tcl
status=0
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  echo "timing the routed design at $name (sky130_fd_sc_hd__${corner#*:})"
  TIMING_CORNER=$name \
  TIMING_LIBERTY="$liberty_dir/sky130_fd_sc_hd__${corner#*:}.lib" \
  TIMING_NETLIST="$results/6_final.v" \
  TIMING_SPEF="$results/6_final.spef" \
  TIMING_SDC=flow/trim_sar.sdc \
    sta -no_splash -exit flow/timing.tcl > "$out/timing_$name.log" 2>&1 || {
      echo "Error: sta failed at $name, see $out/timing_$name.log"
      status=1
    }
  grep -E '^(Found|Startpoint|Endpoint|Path Type)|slack \(' "$out/timing_$name.log"
done
[ "$status" -eq 0 ] || exit 1

# size of the routed block
python3 - "$work/logs/$design/6_report.json" <<'PYTHON' || exit 1
import json
import sys
metrics = json.load(open(sys.argv[1]))
print(f"cell_count = {metrics['finish__design__instance__count__stdcell']}")
print(f"cell_area_um2 = {metrics['finish__design__instance__area__stdcell']}")
print(f"die_area_um2 = {metrics['finish__design__die__area']}")
PYTHON

# read the figures, failing on any that is missing
python3 flow/figures.py "$work/logs/$design/5_2_route.log" "$work/reports/$design/5_route_drc.rpt" \
  "$out/timing_slow.log" "$out/timing_fast.log" || exit 1
echo "sar_flow took $((SECONDS - start)) s"
