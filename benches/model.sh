#!/usr/bin/env bash
# real-number model against the transistors
set -euo pipefail

for tool in ngspice iverilog vvp python3 stdbuf; do
  command -v "$tool" >/dev/null || { echo "Error: $tool is not installed"; exit 1; }
done
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER; do
  [ -n "${!name:-}" ] || { echo "Error: $name is not set, run this through signoff sim"; exit 1; }
done
start=$SECONDS

# assemble the two decks for this corner
dac_deck="$SIGNOFF_DIR/model_dac.sp"
whole_deck="$SIGNOFF_DIR/model_whole.sp"
{
  echo "* giant_balance trim DACs alone at $SIGNOFF_CORNER, $SIGNOFF_TEMP C, $SIGNOFF_VDD V"
  cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" benches/bias_source.inc
  sed -e "s#@VDD@#$SIGNOFF_VDD#g" benches/model_dac.cir
  echo ".end"
} > "$dac_deck"
{
  echo "* giant_balance model parameters and code sweeps at $SIGNOFF_CORNER, $SIGNOFF_TEMP C, $SIGNOFF_VDD V"
  cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" cells/giant_balance_core.spice cells/giant_balance.spice
  cat benches/measure/loop_gain.inc benches/bias_source.inc
  sed -e "s#@VDD@#$SIGNOFF_VDD#g" benches/model_whole.cir
  echo ".end"
} > "$whole_deck"
if grep -n '@[A-Z_]*@' "$dac_deck" "$whole_deck"; then
  echo "Error: placeholders left in the decks"
  exit 1
fi
echo "$SIGNOFF_VDD" > "$SIGNOFF_DIR/supply.txt"

# name the netlists the parameters come from
netlists=$(awk '/^\* [a-z_]+, extracted by / { name = $2; sub(/,$/, "", name); drawn[name] = 1 }
  /^\.subckt / { cells[++count] = $2 }
  END {
    for (k = 1; k <= count; k++) {
      if (cells[k] in drawn) extracted = extracted (extracted ? ", " : "") cells[k]
      else schematic = schematic (schematic ? ", " : "") cells[k]
    }
    printf "extracted %s; schematic %s\n", extracted ? extracted : "none", schematic ? schematic : "none"
  }' "$SIGNOFF_NETLIST")
echo "$netlists" > "$SIGNOFF_DIR/netlists.txt"
echo "model: netlists $netlists"

# Run ngspice, keep its whole log, and pass only the progress lines on.
simulate() {
  local deck=$1 log=$2 begun=$SECONDS
  echo "model: running ngspice on $deck"
  (cd "$SIGNOFF_DIR" && stdbuf -oL ngspice -b "$deck" > "$log" 2>&1) &
  local job=$!
  tail -n +1 --pid="$job" -f "$log" 2>/dev/null |
    grep --line-buffered -E '^(dac_point|x_point|zn_point|x_inject|zn_inject|x_loop_gain_50k|zn_lag_1meg|transfer_point|transient_|stage sweep)' |
    sed -u 's/^/model: /' || true
  if ! wait "$job"; then
    echo "Error: ngspice failed on $deck, see $log"
    exit 1
  fi
  echo "model: ngspice took $((SECONDS - begun)) s"
}
: > "$SIGNOFF_DIR/model_dac.log"
: > "$SIGNOFF_DIR/model_whole.log"
simulate "$dac_deck" "$SIGNOFF_DIR/model_dac.log"
simulate "$whole_deck" "$SIGNOFF_DIR/model_whole.log"

# extract the parameters
echo "model: extracting the parameters"
python3 benches/model_figures.py parameters "$SIGNOFF_DIR/model_dac.log" "$SIGNOFF_DIR/model_whole.log" \
  "$SIGNOFF_DIR/model_parameters.svh" | tee "$SIGNOFF_DIR/parameters.log"

# run the model at the same 128 points under Icarus
echo "model: running the model over both code sweeps"
iverilog -g2012 -DSUPPLY="$SIGNOFF_VDD" -I "$SIGNOFF_DIR" -I benches -o "$SIGNOFF_DIR/model_codes.vvp" \
  benches/model_codes.sv model/giant_balance_model.sv
vvp -n "$SIGNOFF_DIR/model_codes.vvp" > "$SIGNOFF_DIR/model_codes.txt"
python3 benches/model_figures.py compare "$SIGNOFF_DIR/model_whole.log" "$SIGNOFF_DIR/model_codes.txt" \
  "$SIGNOFF_DIR/codes.csv" | tee "$SIGNOFF_DIR/compare.log"

# distortion of the model at 50 kHz and 100 uA peak
echo "model: running the model at 50 kHz and 100 uA peak"
iverilog -g2012 -DSUPPLY="$SIGNOFF_VDD" -I "$SIGNOFF_DIR" -I benches -o "$SIGNOFF_DIR/model_thd.vvp" \
  benches/model_thd.sv model/giant_balance_model.sv
vvp -n "$SIGNOFF_DIR/model_thd.vvp" +amplitude=100e-6 +frequency=50e3 +samples=256 +periods=2 \
  > "$SIGNOFF_DIR/model_thd.txt"
python3 benches/model_figures.py thd "$SIGNOFF_DIR/model_thd.txt" | tee "$SIGNOFF_DIR/thd.log"

# every figure must be there
for name in error_na zn_error_na x_lsb_na zn_gain_to_pin offset_na zp_transfer_gain pole_mhz x_loop_ugf_mhz \
            transient_x_difference_na transient_zn_difference_na model_thd_db; do
  grep -hEq "^$name = [-+0-9.eE]+$" "$SIGNOFF_DIR/parameters.log" "$SIGNOFF_DIR/compare.log" "$SIGNOFF_DIR/thd.log" ||
    { echo "Error: no figure $name"; exit 1; }
done
[ "$(wc -l < "$SIGNOFF_DIR/codes.csv")" -eq 129 ] || { echo "Error: codes.csv does not hold 128 codes"; exit 1; }
echo "model: bench complete in $((SECONDS - start)) s"
