#!/usr/bin/env bash
# trim register bench and reset test in Icarus
set -uo pipefail

out="${SIGNOFF_DIR:-build/sar}"
mkdir -p "$out"
status=0

# compile and run one testbench, passing its lines on
simulate() {
  local name=$1 figure=$2
  shift 2
  local log="$out/$name.log"
  echo "compiling $name: $*"
  if ! iverilog -g2012 -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log"
    echo "Error: $name does not compile"
    status=1
    return
  fi
  echo "running $name"
  local start=$SECONDS
  vvp -N "$out/$name.vvp" > "$log" 2>&1
  local exit_code=$?
  cat "$log"
  echo "$name took $((SECONDS - start)) s"

  # The testbench exits non-zero exactly when its figure is above 0.
  local count
  count=$(grep -E "^$figure = [0-9]+$" "$log" | tail -n 1 | sed 's/.* = //')
  if [ -z "$count" ]; then
    echo "Error: $name printed no $figure line"
    status=1
  elif [ "$count" -eq 0 ] && [ "$exit_code" -ne 0 ]; then
    echo "Error: $name exited with $exit_code but printed $figure = 0"
    status=1
  elif [ "$count" -gt 0 ] && [ "$exit_code" -eq 0 ]; then
    echo "Error: $name printed $figure = $count but exited with 0"
    status=1
  fi
}

for file in tb/sar_reset.sv tb/sar_bench.sv rtl/trim_sar.sv model/giant_balance_model.sv; do
  [ -f "$file" ] || { echo "Error: $file is missing"; status=1; }
done
[ "$status" -eq 0 ] || exit 1

simulate sar_reset unknown_outputs tb/sar_reset.sv rtl/trim_sar.sv
simulate sar_bench failures tb/sar_bench.sv model/giant_balance_model.sv rtl/trim_sar.sv
exit "$status"
