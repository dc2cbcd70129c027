#!/usr/bin/env python3
"""Known answers of the model bench's measurements"""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import model_figures as figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
DAC = (CASES / "model_dac.log").read_text()
WHOLE = (CASES / "model_whole.log").read_text()
THD = (CASES / "model_thd_third.txt").read_text()

failures = []


def check(name, condition, detail=""):
    print(f"  {'ok' if condition else 'FAIL'} {name}{': ' + detail if detail and not condition else ''}", flush=True)
    if not condition:
        failures.append(name)


def near(value, expected, tolerance):
    return math.isfinite(value) and abs(value - expected) <= tolerance


def fails(function, *arguments):
    try:
        function(*arguments)
    except figures.MeasureError:
        return True
    return False


def replace_line(text, start, new):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    if new is None:
        del lines[index]
    else:
        lines[index] = new
    return "\n".join(lines) + "\n"


def model_output(shift, special=None):
    """Model lines equal to the transistor codes plus shift nA, with one code moved."""
    lines = []
    for key, model_key in (("x_point", "model_x"), ("zn_point", "model_zn")):
        for code, value in sorted(figures.code_table(WHOLE, key, "case").items()):
            value += shift
            if special and special[0] == model_key and special[1] == code:
                value += special[2]
            lines.append(f"{model_key} {code} {value:.6f}")
    return "\n".join(lines) + "\n"


print("parameters from the made-up logs")
parameters, printed = figures.extract(DAC, WHOLE)
check("R_X is 4 kOhm", near(parameters["X_RESISTANCE"], 4000, 0.01), str(parameters["X_RESISTANCE"]))
check("X loop crossing is 2.4 MHz", near(parameters["X_LOOP_UGF"], 2.4e6, 1), str(parameters["X_LOOP_UGF"]))
check("stage step is 25 uA", near(parameters["STAGE_CURRENT_STEP"], 25e-6, 1e-12))
check("stage drive at -125 uA", near(parameters["STAGE_DRIVE_0"], 1.15 + 0.25, 1e-6), str(parameters["STAGE_DRIVE_0"]))
check("stage drive at +125 uA", near(parameters["STAGE_DRIVE_10"], 1.15 - 0.25, 1e-6), str(parameters["STAGE_DRIVE_10"]))
check("stage drive at 0", near(parameters["STAGE_DRIVE_5"], 1.15, 1e-6))
check("ZP gain 0.99", near(parameters["ZP_GAIN"], 0.99, 1e-9))
check("ZN gain 0.995", near(parameters["ZN_GAIN"], 0.995, 1e-9))
check("Z- pole 25 MHz", near(parameters["ZN_POLE"], 25e6, 100), str(parameters["ZN_POLE"]))
check("X DAC gain 0.98, positive", near(parameters["X_DAC_GAIN"], 0.98, 1e-6), str(parameters["X_DAC_GAIN"]))
check("ZN DAC gain 0.9, positive", near(parameters["ZN_DAC_GAIN"], 0.9, 1e-6), str(parameters["ZN_DAC_GAIN"]))
check("load offset at code 32", near(parameters["LOAD_OFFSET"], 62e-9, 1e-15))
check("ZN offset beyond the X side", near(parameters["ZN_OFFSET"], -130e-9 + 0.995 / 0.99 * 62e-9, 1e-14),
      str(parameters["ZN_OFFSET"]))
check("X DAC zero", near(parameters["X_DAC_ZERO"], -4000e-9, 1e-15))
check("X DAC bit 4", near(parameters["X_DAC_BIT4"], 16 * 127e-9, 1e-15))
check("ZN DAC zero", near(parameters["ZN_DAC_ZERO"], -4000.5e-9, 1e-15))
check("ZN DAC bit 0", near(parameters["ZN_DAC_BIT0"], 127e-9, 1e-15))
check("LSB at the load", near(printed["x_lsb_na"], 0.98 * 127, 1e-6), str(printed["x_lsb_na"]))
check("transient differences", near(printed["transient_x_difference_na"], 1, 1e-6)
      and near(printed["transient_zn_difference_na"], 2, 1e-6))
listing = figures.parameter_list(parameters)
check("parameter list has every name once", all(listing.count(f".{name}(") == 1 for name in parameters)
      and not listing.rstrip().endswith(","))

print("logs that must fail")
check("a missing X code", fails(figures.extract, DAC, replace_line(WHOLE, "x_point 17 ", None)))
check("a repeated Z- code", fails(figures.extract, DAC, WHOLE + "zn_point 5 1.0\n"))
check("a garbled current", fails(figures.extract, DAC, replace_line(WHOLE, "zn_point 40 ", "zn_point 40 1.2.3")))
check("a line with a field short", fails(figures.extract, DAC, replace_line(WHOLE, "x_inject -4u", "x_inject -4u")))
check("a missing DAC bit", fails(figures.extract, replace_line(DAC, "dac_point 3 ", None), WHOLE))
check("an unfinished run", fails(figures.extract, DAC, replace_line(WHOLE, "whole circuit complete", None)))
check("a failed gmin stepping", fails(figures.extract, DAC, WHOLE + "Warning: Dynamic gmin stepping failed\n"))
check("a transient op", fails(figures.extract, DAC, WHOLE + "Note: Transient op started\n"))
check("an ngspice error", fails(figures.extract, "Error: no such vector x_na\n" + DAC, WHOLE))
check("a Z- path that leads", fails(figures.extract, DAC, replace_line(WHOLE, "zn_lag_1meg", "zn_lag_1meg -0.04")))
check("an empty log", fails(figures.extract, DAC, ""))

print("operating points against the transient")
x0 = figures.code_table(WHOLE, "x_point", "case")[0]
zn63 = figures.code_table(WHOLE, "zn_point", "case")[63]
check("4.9 nA apart passes", not fails(figures.extract, DAC, replace_line(WHOLE, "transient_x", f"transient_x 0 {x0 + 4.9}")))
check("5.1 nA above fails", fails(figures.extract, DAC, replace_line(WHOLE, "transient_x", f"transient_x 0 {x0 + 5.1}")))
check("5.1 nA below fails", fails(figures.extract, DAC, replace_line(WHOLE, "transient_x", f"transient_x 0 {x0 - 5.1}")))
check("Z- 5.1 nA below fails",
      fails(figures.extract, DAC, replace_line(WHOLE, "transient_zn", f"transient_zn 63 {zn63 - 5.1}")))

print("largest model error over the codes")
errors, rows = figures.compare(WHOLE, model_output(3.0))
check("a constant 3 nA", near(errors["error_na"], 3.0, 1e-4) and near(errors["zn_error_na"], 3.0, 1e-4))
check("128 rows", len(rows) == 128 and rows[0][0] == "x" and rows[-1][0] == "zn")
errors, _ = figures.compare(WHOLE, model_output(3.0, ("model_x", 0, -43.0)))
check("worst at the first code, model low", near(errors["error_na"], 40.0, 1e-4) and errors["error_worst_code"] == 0,
      str(errors))
errors, _ = figures.compare(WHOLE, model_output(-3.0, ("model_x", 63, 43.0)))
check("worst at the last code, model high", near(errors["error_na"], 40.0, 1e-4) and errors["error_worst_code"] == 63,
      str(errors))
errors, _ = figures.compare(WHOLE, model_output(1.0, ("model_zn", 63, 200.0)))
check("Z- worst kept apart from X", near(errors["zn_error_na"], 201.0, 1e-4) and near(errors["error_na"], 1.0, 1e-4))
check("a missing model code", fails(figures.compare, WHOLE, replace_line(model_output(0), "model_zn 12 ", None)))
check("a garbled model current", fails(figures.compare, WHOLE, replace_line(model_output(0), "model_x 7 ", "model_x 7 nan")))

print("THD over whole periods")
amplitude, frequency, thd, fundamental = figures.thd_run(THD)
check("1 percent third harmonic is -40 dB", near(thd, -40.0, 0.01), str(thd))
check("fundamental 100 uA", near(fundamental, 100e-6, 1e-9), str(fundamental))
check("case read back", near(amplitude, 100e-6, 1e-12) and near(frequency, 50e3, 1e-6))
samples = [figures.number(row[0], "case") for row in figures.records(THD, "sample", 1, "case")]
second = [value + 2e-6 * math.sin(2 * 2 * math.pi * 2 * index / 512) for index, value in enumerate(samples)]
check("2 uA second on top is -33.0 dB", near(figures.thd_db(second, 2)[0], 20 * math.log10(math.sqrt(5) / 100), 0.01),
      str(figures.thd_db(second, 2)[0]))
check("an inverted signal gives the same THD", near(figures.thd_db([-value for value in samples], 2)[0], -40.0, 0.01))
check("half the samples missing", fails(figures.thd_run, "\n".join(THD.splitlines()[:300])))
check("a garbled sample", fails(figures.thd_run, replace_line(THD, "sample", "sample 1.0e-4x")))
check("no case line", fails(figures.thd_run, replace_line(THD, "thd_case", None)))
check("a flat signal has no fundamental", fails(figures.thd_db, [1e-6] * 64, 1))
check("periods that do not divide the samples", fails(figures.thd_db, samples[:511], 2))

print("DNL and INL")
falling = {code: 1000.0 - 100.0 * code for code in range(64)}
falling[40] -= 50.0
dnl, inl = figures.linearity(falling)
lsb = (falling[63] - falling[0]) / 63
check("a wide step on a falling DAC", near(dnl[40], -50.0 / lsb, 1e-9) and dnl[40] > 0, str(dnl[40]))
check("the next step is narrow", near(dnl[41], 50.0 / lsb, 1e-9) and dnl[41] < 0)
check("INL at the wide step", near(inl[40], 0.5, 1e-9), str(inl[40]))
check("end points have no INL", inl[0] == 0 and near(inl[63], 0, 1e-9))
rising = {code: 100.0 * code for code in range(64)}
rising[10] += 25.0
dnl, inl = figures.linearity(rising)
check("a rising DAC", near(dnl[10], 0.25, 1e-9) and near(inl[10], 0.25, 1e-9))
check("a missing code", fails(figures.linearity, {code: float(code) for code in range(63)}))
check("largest magnitude first and negative", figures.largest_magnitude([-0.3, 0.2, 0.1]) == (0.3, 0))
check("largest magnitude last and positive", figures.largest_magnitude([-0.1, 0.2, 0.3]) == (0.3, 2))
check("largest magnitude of nothing", fails(figures.largest_magnitude, []))

print(f"{len(failures)} failed" if failures else "all passed")
sys.exit(1 if failures else 0)
