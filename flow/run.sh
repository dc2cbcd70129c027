#!/usr/bin/env bash
# trim_sar through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

work=$(realpath -m "${1:-build/sar_flow}")
case "$work" in
  "$PWD"/build/?*) ;;
  *) echo "Error: the flow's folder $work must lie under $PWD/build"; exit 1 ;;
esac
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "Error: FLOW_HOME does not hold the stock flow"; exit 1; }

# start from the RTL every time
rm -rf "$work"
mkdir -p "$work"
echo "running the stock flow on rtl/trim_sar.sv in $work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" finish 2>&1 |
     tee "$work/flow.log" | { grep --line-buffered -E '^Running .*, stage' || true; }; then
  tail -n 40 "$work/flow.log"
  echo "Error: the stock flow failed, see $work/flow.log"
  exit 1
fi
echo "stock flow finished"
