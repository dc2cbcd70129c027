#!/usr/bin/env bash
# known answers of the trim-logic measurements
cd "$(dirname "$0")/../.."
cases=tests/cases
out=build/tests/logic
mkdir -p "$out"
passed=0
failed=0

result() {
  if [ "$1" -eq 0 ]; then
    echo "ok   $2"
    passed=$((passed + 1))
  else
    echo "FAIL $2"
    failed=$((failed + 1))
  fi
}

# expect the flow figures to read exactly as given
expect_figures() {
  local what=$1 expected=$2
  shift 2
  local printed
  printed=$(python3 flow/figures.py "$@" 2>&1)
  [ $? -eq 0 ] && [ "$printed" = "$expected" ]
  result $? "$what"
  [ "$printed" = "$expected" ] || echo "$printed"
}

# expect the flow figures to be refused
expect_refused() {
  local what=$1
  shift
  local printed
  printed=$(python3 flow/figures.py "$@" 2>&1)
  local code=$?
  [ $code -ne 0 ] && ! echo "$printed" | grep -Eq '^[a-z_]+ = '
  result $? "$what: $(echo "$printed" | tail -n 1)"
}

echo "flow figures"
clean_route="$cases/sar_flow_route_clean.log $cases/sar_flow_route_clean.rpt"
timing="$cases/sar_flow_timing_slow.log $cases/sar_flow_timing_fast.log"
expected="route_violations = 0
setup_slack_slow_ns = 57.1695
hold_slack_slow_ns = 0.9740
setup_slack_fast_ns = 70.5000
hold_slack_fast_ns = -0.0123"
expect_figures "last of four router passes, both corners" "$expected" $clean_route $timing
expect_figures "corners given in the other order" "$expected" $clean_route \
  $cases/sar_flow_timing_fast.log $cases/sar_flow_timing_slow.log
expect_figures "violations rising on the last pass" "${expected/route_violations = 0/route_violations = 2}" \
  $cases/sar_flow_route_dirty.log $cases/sar_flow_route_dirty.rpt $timing
expect_refused "report and log disagree" $cases/sar_flow_route_dirty.log $cases/sar_flow_route_clean.rpt $timing
expect_refused "garbled violation count" $cases/sar_flow_route_garbled.log $cases/sar_flow_route_clean.rpt $timing
expect_refused "router never finished" $cases/sar_flow_route_unfinished.log $cases/sar_flow_route_clean.rpt $timing
expect_refused "missing router report" $cases/sar_flow_route_clean.log $cases/sar_flow_route_missing.rpt $timing
expect_refused "infinite slack" $clean_route $cases/sar_flow_timing_slow.log $cases/sar_flow_timing_infinite.log
expect_refused "timing error" $clean_route $cases/sar_flow_timing_slow.log $cases/sar_flow_timing_error.log
expect_refused "hold slack missing" $clean_route $cases/sar_flow_timing_slow.log $cases/sar_flow_timing_hold_missing.log
expect_refused "one corner twice" $clean_route $cases/sar_flow_timing_slow.log $cases/sar_flow_timing_slow.log

echo "reset test on a register with two unknown outputs"
if iverilog -g2012 -o "$out/reset_two_unknown" tb/sar_reset.sv $cases/trim_sar_two_unknown.sv; then
  vvp -N "$out/reset_two_unknown" > "$out/reset_two_unknown.log" 2>&1
  code=$?
  grep -qx 'unknown_outputs = 2' "$out/reset_two_unknown.log" && [ $code -ne 0 ]
  result $? "unknown_outputs = 2 and a failing exit (exit $code)"
else
  result 1 "the reset test does not compile"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
