#!/usr/bin/env bash
# offset trim searches on transistors with the SAR in Verilator
set -euo pipefail

library="$PWD/build/cosim/trim_sar_cosim.so"
[ -f "$library" ] || { echo "Error: $library is missing, run make first"; exit 1; }

# A 16 LSB code step settles within 10 nA in 0.25 us at ss_cold, so the SAR
# clock period is 0.5 us. Only DC is measured, so the time step may be coarse.
period=0.5
max_step=100n

# Place the events in microseconds. A window for a DC reading closes each
# phase and opens 0.8 us after its code step, 1.8 us after a supply step.
# The two untrimmed readings follow a step of both codes to 32, which kicks
# the DACs' slow cascode-gate node through the drawn drain-to-gate coupling,
# so they too wait 1.8 us.
timeline=$(awk -v period="$period" 'BEGIN {
  settle = 0.8; phase = 1.0; supply_settle = 1.8; supply_phase = 2.0
  at["PERIOD"] = period; at["HALF_PERIOD"] = period / 2

  # tran1: reset, untrimmed, X search, return, Z- search
  at["RESET_END"] = settle / 2; at["RESET_RISE"] = settle / 2 + 0.001
  at["SETTLED"] = settle; at["PHASE"] = phase
  at["UNTRIMMED_SETTLED"] = supply_settle; at["UNTRIMMED_END"] = supply_phase
  x_edge = supply_phase; z_edge = x_edge + 7 * period
  at["X_EDGE"] = x_edge
  at["X_START"] = x_edge - 0.1; at["X_START_RISE"] = x_edge - 0.099
  at["X_START_END"] = x_edge + 0.2; at["X_START_FALL"] = x_edge + 0.201
  at["X_READ"] = x_edge + 6 * period + 0.15
  at["RETURN"] = x_edge + 6 * period + 0.2; at["RETURN_RISE"] = at["RETURN"] + 0.001
  at["Z_START"] = z_edge - 0.1; at["Z_START_RISE"] = z_edge - 0.099
  at["Z_START_END"] = z_edge + 0.2; at["Z_START_FALL"] = z_edge + 0.201
  at["Z_READ"] = z_edge + 6 * period + 0.15; at["SEARCH_STOP"] = at["Z_READ"] + 0.05

  # tran4: floating, returned, untrimmed repeat, 1.62 V, 1.98 V
  at["PHASE1"] = phase; at["SETTLED2"] = phase + settle
  at["PHASE2"] = 2 * phase; at["SETTLED3"] = 2 * phase + supply_settle
  at["PHASE3"] = 2 * phase + supply_phase
  for (k = 1; k <= 3; k++) at["PHASE" k "_STEP"] = at["PHASE" k] + 0.001
  at["LOAD3_END"] = 2 * phase + 0.01; at["LOAD3_FALL"] = 2 * phase + 0.011
  at["RESET3_END"] = 2 * phase + 0.2; at["RESET3_RISE"] = 2 * phase + 0.201
  at["LOW_RAMP"] = at["PHASE3"] + 0.05
  at["HIGH_AT"] = at["PHASE3"] + supply_phase; at["HIGH_RAMP"] = at["HIGH_AT"] + 0.05
  at["LOW_SETTLED"] = at["PHASE3"] + supply_settle
  at["HIGH_SETTLED"] = at["HIGH_AT"] + supply_settle; at["HIGH_END"] = at["HIGH_AT"] + supply_phase

  for (name in at) printf "s#@%s@#%gu#g;", name, at[name]
}')

# assemble the deck for this corner and sample
deck="$SIGNOFF_DIR/trim.sp"
{
  echo "* giant_balance offset trim at $SIGNOFF_CORNER, seed ${SIGNOFF_SEED:-none}"
  cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" cells/giant_balance_core.spice cells/giant_balance.spice
  cat benches/bias_source.inc
  sed -e "s#@SAR_LIBRARY@#$library#" -e "s#@TEMP@#$SIGNOFF_TEMP#" -e "s#@VDD@#$SIGNOFF_VDD#g" \
      -e "s#@MAX_STEP@#$max_step#g" -e "$timeline" benches/trim.cir
  echo ".end"
} > "$deck"
if grep -n '@[A-Z_]*@' "$deck"; then
  echo "Error: placeholders left in $deck"
  exit 1
fi

# run it and pass every line on for sign-off to read
echo "running ngspice on $deck"
cd "$SIGNOFF_DIR"
start=$SECONDS
ngspice -b trim.sp 2>&1 | tee trim.log
echo "ngspice took $((SECONDS - start)) s"

# check that both searches ran and every figure was printed
for name in untrimmed_na trimmed_na drift_na returned_zp_na returned_zn_na code_misses draw_difference_na \
            x_search_done zn_search_done x_search_at_limit zn_search_at_limit; do
  grep -Eq "^$name = [-+0-9.]+" trim.log || { echo "Error: trim.log has no $name"; exit 1; }
done
for name in x_search_done zn_search_done; do
  grep -Eq "^$name = 1(\.0+)?(e\+?0+)?$" trim.log || { echo "Error: $name is not 1, the search did not finish"; exit 1; }
done
echo "trim bench complete"
