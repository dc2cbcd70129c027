#!/usr/bin/env bash
# offset trim search on transistors with the SAR in Verilator
set -euo pipefail

library="$PWD/build/cosim/trim_sar_cosim.so"
[ -f "$library" ] || { echo "Error: $library is missing, run make first"; exit 1; }
vmid=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { print vdd / 2 }')

# assemble the deck for this corner and sample
deck="$SIGNOFF_DIR/trim.sp"
{
  echo "* giant_balance offset trim at $SIGNOFF_CORNER, seed ${SIGNOFF_SEED:-none}"
  cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" cells/giant_balance_core.spice cells/giant_balance.spice
  sed -e "s#@SAR_LIBRARY@#$library#" -e "s#@TEMP@#$SIGNOFF_TEMP#" \
      -e "s#@VDD@#$SIGNOFF_VDD#" -e "s#@VMID@#$vmid#" benches/trim.cir
  echo ".end"
} > "$deck"

# run it and pass every line on for sign-off to read
echo "running ngspice on $deck"
cd "$SIGNOFF_DIR"
ngspice -b trim.sp 2>&1 | tee trim.log
