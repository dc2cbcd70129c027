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
    "<!-- end of specification of giant_balance -->" \
    "<!-- model records: written by doc/datasheet_results.py -->" "<!-- end of model records -->" > "$1"
}

# spec folder with a known row and a printed-only row
mkdir -p "$work/spec"
cat > "$work/spec/table.md" <<'EOF'
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quiescent power, bias input included, Y at VMID | at most 0.7 | 0.65156 | mW | tt | 0.65156 | 0.65156 | met on the schematic |
| \|DC load current\| before trim, printed only | no limit | 1207.3 | nA | tt temp=27 vdd=1.8 sample 1 | 26.065 | 2008.5 | measured on the schematic (stretch) |
EOF
printf 'row,where,value,unit,netlist\nquiescent_power,tt,0.65156,mW,schematic\nuntrimmed_dc,tt temp=27 vdd=1.8 sample 1,1207.3,nA,schematic\n' > "$work/spec/values.csv"
markers "$work/sheet.md"
python3 doc/datasheet_results.py signoff/giant_balance.toml "$work/spec" "test run" "$work/sheet.md" >/dev/null
grep -q '| Quiescent power, bias input included, Y at VMID | at most 0.7 | 0.65156 | mW | tt | met | extracted follower, x_buffer, z_mirror; schematic bias, cm_loop, trim_dac |' "$work/sheet.md"
check $? "row with its figure, status and source"
grep -q '| 26.065 to 2008.5 | nA | range over every run |' "$work/sheet.md"
check $? "printed-only row gives its range"

# model records: worst THD and largest DNL and INL magnitudes, rows in both orders
python3 - "$work" <<'EOF'
import sys
folder = sys.argv[1]
thd = [(10, 50e3, -70.0), (100, 50e3, -52.0), (125, 50e3, -48.5), (100, 1e3, -60.0), (100, 200e3, -45.0)]
linearity = [("x", code, 0.0, -0.4 if code == 20 else 0.1, 0.3 if code == 40 else 0.0) for code in range(64)]
linearity += [("zn", code, 0.0, 0.25 if code == 7 else -0.05, -0.6 if code == 63 else 0.1) for code in range(64)]
for suffix, order in (("forward", 1), ("reverse", -1)):
    with open(f"{folder}/thd_{suffix}.csv", "w") as stream:
        stream.write("amplitude_ua,frequency_hz,thd_db\n")
        stream.writelines(f"{a},{f},{t}\n" for a, f, t in thd[::order])
    with open(f"{folder}/linearity_{suffix}.csv", "w") as stream:
        stream.write("dac,code,model_na,dnl_lsb,inl_lsb\n")
        stream.writelines(",".join(str(value) for value in row) + "\n" for row in linearity[::order])
EOF
for order in forward reverse; do
  mkdir -p "$work/$order"
  cp "$work/thd_$order.csv" "$work/$order/thd.csv"
  cp "$work/linearity_$order.csv" "$work/$order/linearity.csv"
  markers "$work/model.md"
  python3 doc/datasheet_results.py --model "$work/$order" "test run" "$work/model.md" >/dev/null
  grep -q '50 kHz, 10 to 125 uA peak | -48.5 | dB | tt, 125 uA peak |' "$work/model.md"
  check $? "worst THD over amplitude, $order"
  grep -q '100 uA peak, 1 to 200 kHz | -45.0 | dB | tt, 200 kHz |' "$work/model.md"
  check $? "worst THD over frequency, $order"
  grep -q 'DNL\\| of the X DAC | 0.4 | LSB | tt, code 20 |' "$work/model.md"
  check $? "negative DNL picked by magnitude, $order"
  grep -q 'INL\\| of the Z- DAC | 0.6 | LSB | tt, code 63 |' "$work/model.md"
  check $? "negative INL picked by magnitude, $order"
done

# garbled and missing inputs must fail
mkdir -p "$work/garbled"
sed 's/| mW |/mW |/' "$work/spec/table.md" > "$work/garbled/table.md"
cp "$work/spec/values.csv" "$work/garbled/values.csv"
python3 doc/datasheet_results.py signoff/giant_balance.toml "$work/garbled" r "$work/sheet.md" >/dev/null 2>&1
check $((! $?)) "a row with a column missing fails"
mkdir -p "$work/no_values" && cp "$work/spec/table.md" "$work/no_values/"
python3 doc/datasheet_results.py signoff/giant_balance.toml "$work/no_values" r "$work/sheet.md" >/dev/null 2>&1
check $((! $?)) "a missing values.csv fails"
mkdir -p "$work/short" && cp "$work/forward/thd.csv" "$work/short/" && head -60 "$work/forward/linearity.csv" > "$work/short/linearity.csv"
python3 doc/datasheet_results.py --model "$work/short" r "$work/model.md" >/dev/null 2>&1
check $((! $?)) "a DAC with codes missing fails"
mkdir -p "$work/text" && sed '3s/-52.0/low/' "$work/forward/thd.csv" > "$work/text/thd.csv" && cp "$work/forward/linearity.csv" "$work/text/"
python3 doc/datasheet_results.py --model "$work/text" r "$work/model.md" >/dev/null 2>&1
check $((! $?)) "a THD that is not a number fails"

echo "$failures failed"
[ "$failures" = 0 ]
