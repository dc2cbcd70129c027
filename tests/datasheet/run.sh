#!/usr/bin/env bash
# datasheet table tests
set -uo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
  if [ "$1" = 0 ]; then echo "pass: $2"; else echo "FAIL: $2"; failures=$((failures + 1)); fi
}

markers() {
  printf '%s\n' "<!-- specification of giant_balance: written by doc/datasheet_results.py -->" \
    "<!-- end of specification of giant_balance -->" > "$1"
}

# spec folder with a known row and a printed-only row
mkdir -p "$work/spec"
cat > "$work/spec/table.md" <<'EOF'
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent power, bias input included, Y at VMID | at most 0.7 | 0.65156 | mW | tt | 0.65156 | 0.65156 | met |
| \|DC load current\| before trim, printed only | no limit | 1207.3 | nA | tt temp=27 vdd=1.8 sample 1 | 26.065 | 2008.5 | measured on the schematic (stretch) |
EOF
printf 'row,where,value,unit,netlist\nquiescent_power,tt,0.65156,mW,layout\nuntrimmed_dc,tt temp=27 vdd=1.8 sample 1,1207.3,nA,schematic\n' > "$work/spec/values.csv"
markers "$work/sheet.md"
python3 doc/datasheet_results.py signoff/giant_balance.toml "$work/spec" "test run" "$work/sheet.md" >/dev/null
grep -q '| Quiescent power, bias input included, Y at VMID | at most 0.7 | 0.65156 | mW | tt | met | extracted |' "$work/sheet.md"
check $? "row with its figure, status and source"
grep -q '| 26.065 to 2008.5 | nA | range over every run |' "$work/sheet.md"
check $? "printed-only row gives its range"

# garbled and missing inputs must fail
mkdir -p "$work/garbled"
sed 's/| mW |/mW |/' "$work/spec/table.md" > "$work/garbled/table.md"
cp "$work/spec/values.csv" "$work/garbled/values.csv"
python3 doc/datasheet_results.py signoff/giant_balance.toml "$work/garbled" r "$work/sheet.md" >/dev/null 2>&1
check $((! $?)) "a row with a column missing fails"
mkdir -p "$work/no_values" && cp "$work/spec/table.md" "$work/no_values/"
python3 doc/datasheet_results.py signoff/giant_balance.toml "$work/no_values" r "$work/sheet.md" >/dev/null 2>&1
check $((! $?)) "a missing values.csv fails"

echo "$failures failed"
[ "$failures" = 0 ]
