#!/usr/bin/env python3
"""Model parameters from the block runs, and the model's figures"""
import cmath
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

TRANSIENT_LIMIT_NA = 5.0
INJECTED_NA = 4000.0
LOOP_FREQUENCY = 50e3
LAG_FREQUENCY = 1e6
STAGE_POINTS = 11
HARMONICS = 7
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ngspice lines that mean an operating point or a run went wrong
FAILURES = re.compile(r"^\s*error|stepping failed|transient op|timestep too small|singular matrix"
                      r"|no convergence|run simulation\(s\) aborted", re.IGNORECASE)

# SV parameter names, in the order the model declares them
STAGE_NAMES = [f"STAGE_DRIVE_{k}" for k in range(STAGE_POINTS)]
X_BIT_NAMES = [f"X_DAC_BIT{k}" for k in range(6)]
ZN_BIT_NAMES = [f"ZN_DAC_BIT{k}" for k in range(6)]


class MeasureError(Exception):
    pass


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise MeasureError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def spice_number(text, where):
    """A number as ngspice's echo gives it, with an optional u suffix."""
    scale = 1e-6 if text.endswith("u") else 1.0
    return number(text[:-1] if scale != 1.0 else text, where) * scale


def check_log(text, name):
    for line in text.splitlines():
        if FAILURES.search(line):
            raise MeasureError(f"{name}: ngspice said {line.strip()!r}")


def records(text, key, fields, name):
    """Every line that starts with key, split into its fields."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != key:
            continue
        if len(words) != fields + 1:
            raise MeasureError(f"{name}: garbled {key} line {line.strip()!r}")
        found.append(words[1:])
    return found


def one_record(text, key, fields, name):
    found = records(text, key, fields, name)
    if len(found) != 1:
        raise MeasureError(f"{name}: expected one {key} line, found {len(found)}")
    return found[0]


def code_table(text, key, name):
    """{code: value} over exactly the codes 0 to 63."""
    table = {}
    for code_text, value_text in records(text, key, 2, name):
        code = int(number(code_text, name))
        if code in table:
            raise MeasureError(f"{name}: {key} code {code} appears twice")
        table[code] = number(value_text, name)
    if sorted(table) != list(range(64)):
        missing = sorted(set(range(64)) - set(table))
        raise MeasureError(f"{name}: {key} lacks codes {missing}" if missing else f"{name}: {key} has stray codes")
    return table


def injected(text, key, name):
    """Load currents at +4 uA and -4 uA into the node."""
    table = {}
    for current_text, value_text in records(text, key, 2, name):
        table[round(spice_number(current_text, name) * 1e9)] = number(value_text, name)
    if sorted(table) != [-INJECTED_NA, INJECTED_NA]:
        raise MeasureError(f"{name}: {key} needs +4u and -4u, found {sorted(table)}")
    return table[INJECTED_NA], table[-INJECTED_NA]


def at_offset(rows, offset, name):
    for row in rows:
        if abs(row[0] - offset) < 1e-6:
            return row
    raise MeasureError(f"{name}: no point at an input offset of {offset} V")


def dac_weights(text, name):
    """Zero and six bit weights (nA) of each DAC from the sweep of the DAC alone."""
    points = {}
    for bit_text, x_text, zn_text in records(text, "dac_point", 3, name):
        bit = int(number(bit_text, name))
        if bit in points:
            raise MeasureError(f"{name}: bit {bit} appears twice")
        points[bit] = (number(x_text, name), number(zn_text, name))
    if sorted(points) != list(range(-1, 6)):
        raise MeasureError(f"{name}: dac_point needs code 0 and bits 0 to 5, found {sorted(points)}")
    result = {}
    for side, dac in ((0, "x"), (1, "zn")):
        zero = points[-1][side]
        weights = [points[bit][side] - zero for bit in range(6)]
        if any(weight <= 0 for weight in weights):
            raise MeasureError(f"{name}: the {dac} DAC has a bit that does not source current: {weights}")
        result[dac] = (zero, weights)
    return result


def stage_table(rows, name):
    """Step (A) and drive (V) at currents of -5 to +5 steps, from the input sweep."""
    rows = sorted(rows, key=lambda row: row[2])
    currents = [row[2] for row in rows]
    drives = [row[1] for row in rows]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise MeasureError(f"{name}: the X current does not rise with the input offset")
    if any(later >= earlier for earlier, later in zip(drives, drives[1:])):
        raise MeasureError(f"{name}: the drive voltage does not fall as the X current rises")
    reach_na = min(-currents[0], currents[-1])
    step_na = math.floor(reach_na / (STAGE_POINTS // 2) / 1000.0) * 1000.0
    if step_na <= 0:
        raise MeasureError(f"{name}: the input sweep reaches only {reach_na} nA")
    table = []
    for k in range(STAGE_POINTS):
        target = (k - STAGE_POINTS // 2) * step_na
        index = next(i for i in range(1, len(currents)) if currents[i] >= target)
        share = (target - currents[index - 1]) / (currents[index] - currents[index - 1])
        table.append(drives[index - 1] + share * (drives[index] - drives[index - 1]))
    return step_na * 1e-9, table


def extract(dac_text, whole_text, dac_name="dac log", whole_name="whole-circuit log"):
    """Model parameters (SI) and printed figures from the two ngspice logs."""
    check_log(dac_text, dac_name)
    check_log(whole_text, whole_name)
    for marker, text, name in (("dac sweep complete", dac_text, dac_name),
                               ("whole circuit complete", whole_text, whole_name)):
        if marker not in text:
            raise MeasureError(f"{name}: the run did not finish ({marker!r} is missing)")

    dacs = dac_weights(dac_text, dac_name)
    x_codes = code_table(whole_text, "x_point", whole_name)
    zn_codes = code_table(whole_text, "zn_point", whole_name)

    # the false operating point guard
    transient_x = number(one_record(whole_text, "transient_x", 2, whole_name)[1], whole_name)
    transient_zn = number(one_record(whole_text, "transient_zn", 2, whole_name)[1], whole_name)
    x_difference = abs(transient_x - x_codes[0])
    zn_difference = abs(transient_zn - zn_codes[63])

    # R_X and the output pair's curve
    stage_rows = [tuple(number(field, whole_name) for field in row)
                  for row in records(whole_text, "stage_point", 4, whole_name)]
    if len(stage_rows) < STAGE_POINTS:
        raise MeasureError(f"{whole_name}: only {len(stage_rows)} stage points")
    low = at_offset(stage_rows, -0.4, whole_name)
    high = at_offset(stage_rows, 0.4, whole_name)
    x_resistance = (high[3] - low[3]) / ((high[2] - low[2]) * 1e-9)
    step, drives = stage_table(stage_rows, whole_name)

    # transfer
    transfer_rows = [tuple(number(field, whole_name) for field in row)
                     for row in records(whole_text, "transfer_point", 4, whole_name)]
    low = at_offset(transfer_rows, -0.4, whole_name)
    high = at_offset(transfer_rows, 0.4, whole_name)
    zp_gain = (high[2] - low[2]) / (high[1] - low[1])
    zn_gain = -(high[3] - low[3]) / (high[1] - low[1])
    lag = number(one_record(whole_text, "zn_lag_1meg", 1, whole_name)[0], whole_name)
    if not 0 < lag < math.pi / 2:
        raise MeasureError(f"{whole_name}: ZN lags ZP by {lag} rad at 1 MHz, which is no pole")
    zn_pole = LAG_FREQUENCY / math.tan(lag)
    loop_gain = number(one_record(whole_text, "x_loop_gain_50k", 1, whole_name)[0], whole_name)
    if loop_gain <= 1:
        raise MeasureError(f"{whole_name}: the X loop gain at 50 kHz is {loop_gain}")

    # DAC paths and offsets
    plus, minus = injected(whole_text, "x_inject", whole_name)
    x_dac_gain = -(plus - minus) / (2 * INJECTED_NA)
    plus, minus = injected(whole_text, "zn_inject", whole_name)
    zn_dac_gain = (plus - minus) / (2 * INJECTED_NA)
    load_offset = x_codes[32] * 1e-9
    zn_offset = zn_codes[32] * 1e-9 + zn_gain / zp_gain * load_offset

    x_zero, x_weights = dacs["x"]
    zn_zero, zn_weights = dacs["zn"]
    parameters = {
        "X_RESISTANCE": x_resistance,
        "X_LOOP_UGF": LOOP_FREQUENCY * loop_gain,
        "STAGE_CURRENT_STEP": step,
        **dict(zip(STAGE_NAMES, drives)),
        "ZP_GAIN": zp_gain,
        "ZN_GAIN": zn_gain,
        "ZN_POLE": zn_pole,
        "LOAD_OFFSET": load_offset,
        "ZN_OFFSET": zn_offset,
        "X_DAC_ZERO": x_zero * 1e-9,
        **{name: weight * 1e-9 for name, weight in zip(X_BIT_NAMES, x_weights)},
        "X_DAC_GAIN": x_dac_gain,
        "ZN_DAC_ZERO": zn_zero * 1e-9,
        **{name: weight * 1e-9 for name, weight in zip(ZN_BIT_NAMES, zn_weights)},
        "ZN_DAC_GAIN": zn_dac_gain,
    }
    figures = {
        "x_lsb_na": x_dac_gain * sum(x_weights) / 63,
        "zn_lsb_na": zn_dac_gain * sum(zn_weights) / 63,
        "x_dac_gain": x_dac_gain,
        "zn_gain_to_pin": zn_dac_gain,
        "x_dac_zero_na": x_zero,
        "zn_dac_zero_na": zn_zero,
        "offset_na": x_codes[32],
        "zn_offset_na": zn_offset * 1e9,
        "zp_transfer_gain": zp_gain,
        "zn_transfer_gain": zn_gain,
        "pole_mhz": zn_pole / 1e6,
        "x_loop_ugf_mhz": LOOP_FREQUENCY * loop_gain / 1e6,
        "x_resistance_kohm": x_resistance / 1e3,
        "transient_x_difference_na": x_difference,
        "transient_zn_difference_na": zn_difference,
    }
    if x_difference > TRANSIENT_LIMIT_NA or zn_difference > TRANSIENT_LIMIT_NA:
        raise MeasureError(f"the transient settles {x_difference:.3f} nA (X code 0) and {zn_difference:.3f} nA "
                           f"(Z- code 63) away from the operating points, more than {TRANSIENT_LIMIT_NA} nA, "
                           f"so an operating point is false")
    return parameters, figures


def parameter_list(parameters):
    """The model's parameter overrides, one a line, for an `include in #( )."""
    return ",\n".join(f"  .{name}({value:.9e})" for name, value in parameters.items()) + "\n"


def largest_error(transistor, model, name):
    """Largest |model - transistor| over exactly the codes 0 to 63, and its code."""
    if sorted(transistor) != list(range(64)) or sorted(model) != list(range(64)):
        raise MeasureError(f"{name}: both sweeps need exactly the codes 0 to 63")
    worst = max(range(64), key=lambda code: abs(model[code] - transistor[code]))
    return abs(model[worst] - transistor[worst]), worst


def compare(whole_text, model_text, whole_name="whole-circuit log", model_name="model output"):
    """Errors of the model on the two sweeps, and the rows of codes.csv."""
    x_transistor = code_table(whole_text, "x_point", whole_name)
    zn_transistor = code_table(whole_text, "zn_point", whole_name)
    x_model = code_table(model_text, "model_x", model_name)
    zn_model = code_table(model_text, "model_zn", model_name)
    x_error, x_worst = largest_error(x_transistor, x_model, "x")
    zn_error, zn_worst = largest_error(zn_transistor, zn_model, "zn")
    rows = [("x", code, x_transistor[code], x_model[code]) for code in range(64)]
    rows += [("zn", code, zn_transistor[code], zn_model[code]) for code in range(64)]
    return {"error_na": x_error, "error_worst_code": x_worst,
            "zn_error_na": zn_error, "zn_error_worst_code": zn_worst}, rows


def thd_db(samples, periods):
    """THD (dB) over harmonics 2 to 7 of samples that cover whole periods."""
    if periods < 1 or len(samples) % periods:
        raise MeasureError(f"{len(samples)} samples do not cover {periods} whole periods")
    if len(samples) // periods <= 2 * HARMONICS:
        raise MeasureError(f"{len(samples) // periods} samples a period are too few for harmonic {HARMONICS}")
    count = len(samples)

    def magnitude(harmonic):
        total = sum(value * cmath.exp(-2j * math.pi * harmonic * periods * index / count)
                    for index, value in enumerate(samples))
        return abs(total)

    fundamental = magnitude(1)
    if fundamental <= 1e-12 * sum(abs(value) for value in samples):
        raise MeasureError("the signal has no fundamental")
    harmonics = math.sqrt(sum(magnitude(harmonic) ** 2 for harmonic in range(2, HARMONICS + 1)))
    if harmonics <= 0:
        raise MeasureError("the signal has no harmonics at all")
    return 20 * math.log10(harmonics / fundamental), 2 * fundamental / count


def thd_run(text, name="thd output"):
    """(amplitude A, frequency Hz, THD dB, fundamental A) from one run of model_thd.sv."""
    amplitude, frequency, samples, periods = one_record(text, "thd_case", 4, name)
    amplitude = number(amplitude, name)
    frequency = number(frequency, name)
    samples = int(number(samples, name))
    periods = int(number(periods, name))
    values = [number(row[0], name) for row in records(text, "sample", 1, name)]
    if len(values) != samples * periods:
        raise MeasureError(f"{name}: {len(values)} samples, expected {samples * periods}")
    thd, fundamental = thd_db(values, periods)
    return amplitude, frequency, thd, fundamental


def linearity(currents):
    """(DNL, INL) in LSB at codes 0 to 63, end-point LSB, code 0 has DNL 0."""
    if sorted(currents) != list(range(64)):
        raise MeasureError("linearity needs exactly the codes 0 to 63")
    lsb = (currents[63] - currents[0]) / 63
    if lsb == 0:
        raise MeasureError("the end points are equal, so there is no LSB")
    dnl = [0.0] + [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, 64)]
    inl = [(currents[code] - currents[0]) / lsb - code for code in range(64)]
    return dnl, inl


def largest_magnitude(values):
    """(largest |value|, its code) over a list indexed by code"""
    if not values:
        raise MeasureError("no values to pick the largest from")
    code = max(range(len(values)), key=lambda index: abs(values[index]))
    return abs(values[code]), code


def simulate(testbench, parameters_folder, supply, arguments=()):
    """Compile and run a model testbench with the bench's parameters under Icarus."""
    binary = Path(parameters_folder) / (Path(testbench).stem + ".vvp")
    subprocess.run(["iverilog", "-g2012", f"-DSUPPLY={supply}", "-I", str(parameters_folder),
                    "-I", str(Path(__file__).parent), "-o", str(binary),
                    testbench, "model/giant_balance_model.sv"], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise MeasureError(f"vvp {binary} failed: {done.stdout[-500:]} {done.stderr[-500:]}")
    return done.stdout


def bench_supply(parameters_folder):
    text = (Path(parameters_folder) / "supply.txt").read_text().strip()
    return number(text, "supply.txt")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main(arguments):
    command = arguments[0] if arguments else ""
    if command == "parameters" and len(arguments) == 4:
        dac_log, whole_log, output = arguments[1:]
        parameters, figures = extract(Path(dac_log).read_text(), Path(whole_log).read_text(), dac_log, whole_log)
        Path(output).write_text(parameter_list(parameters))
        print_figures(figures)
    elif command == "compare" and len(arguments) == 4:
        whole_log, model_output, table = arguments[1:]
        errors, rows = compare(Path(whole_log).read_text(), Path(model_output).read_text(), whole_log, model_output)
        with open(table, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["dac", "code", "transistor_na", "model_na"])
            writer.writerows((dac, code, f"{transistor:.3f}", f"{model:.3f}") for dac, code, transistor, model in rows)
        print_figures(errors)
    elif command == "thd" and len(arguments) == 2:
        amplitude, frequency, thd, fundamental = thd_run(Path(arguments[1]).read_text(), arguments[1])
        print(f"model THD at {frequency:g} Hz and {amplitude * 1e6:g} uA peak, fundamental {fundamental * 1e6:.3f} uA")
        print_figures({"model_thd_db": thd})
    elif command == "linearity" and len(arguments) == 3:
        folder, output = Path(arguments[1]), Path(arguments[2])
        print("running the model over all 64 codes of each DAC", flush=True)
        text = simulate("benches/model_codes.sv", folder, bench_supply(folder))
        with open(output, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["dac", "code", "model_na", "dnl_lsb", "inl_lsb"])
            for dac, key in (("x", "model_x"), ("zn", "model_zn")):
                currents = code_table(text, key, "model output")
                dnl, inl = linearity(currents)
                writer.writerows((dac, code, f"{currents[code]:.3f}", f"{dnl[code]:.4f}", f"{inl[code]:.4f}")
                                 for code in range(64))
                dnl_worst, dnl_code = largest_magnitude(dnl)
                inl_worst, inl_code = largest_magnitude(inl)
                print(f"{dac}: largest |DNL| {dnl_worst:.4f} LSB at code {dnl_code}, "
                      f"largest |INL| {inl_worst:.4f} LSB at code {inl_code}")
    elif command == "thd-sweep" and len(arguments) == 3:
        folder, output = Path(arguments[1]), Path(arguments[2])
        cases = [(amplitude, 50e3) for amplitude in (10e-6, 25e-6, 50e-6, 75e-6, 100e-6, 125e-6)]
        cases += [(100e-6, frequency) for frequency in (1e3, 10e3, 50e3, 100e3, 200e3)]
        supply = bench_supply(folder)
        with open(output, "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["amplitude_ua", "frequency_hz", "thd_db"])
            for amplitude, frequency in cases:
                text = simulate("benches/model_thd.sv", folder, supply,
                                [f"+amplitude={amplitude:g}", f"+frequency={frequency:g}", "+samples=256", "+periods=2"])
                _, _, thd, _ = thd_run(text)
                writer.writerow([f"{amplitude * 1e6:g}", f"{frequency:g}", f"{thd:.3f}"])
                print(f"THD at {amplitude * 1e6:g} uA peak and {frequency:g} Hz: {thd:.2f} dB", flush=True)
    else:
        print("usage: model_figures.py parameters DAC_LOG WHOLE_LOG SVH | compare WHOLE_LOG MODEL_OUTPUT CSV\n"
              "       | thd OUTPUT | linearity PARAMETER_FOLDER CSV | thd-sweep PARAMETER_FOLDER CSV")
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, OSError, subprocess.CalledProcessError) as error:
        print(f"Error: {error}")
        sys.exit(1)
