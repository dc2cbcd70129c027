#!/usr/bin/env bash
# model tests
cd "$(dirname "$0")/../.."
mkdir -p build/tests
status=0

echo "model bench measurements"
python3 tests/model/test_model_figures.py || status=1

echo "model lint in Verilator"
verilator --lint-only --timing -Wall model/giant_balance_model.sv || status=1

echo "model lint in Icarus"
warnings=$(iverilog -g2012 -Wall -o build/tests/model_lint model/giant_balance_model.sv 2>&1) || status=1
if [ -n "$warnings" ]; then
  echo "$warnings"
  status=1
fi

echo "model power, offset and sign checks"
if iverilog -g2012 -o build/tests/model_checks tests/model/model_checks.sv model/giant_balance_model.sv; then
  vvp -n build/tests/model_checks | tee build/tests/model_checks.log
  grep -q '^model checks: 0 failed$' build/tests/model_checks.log || status=1
else
  status=1
fi

[ "$status" -eq 0 ] && echo "model tests passed" || echo "model tests failed"
exit "$status"
