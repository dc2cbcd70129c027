#!/usr/bin/env python3
"""Type out cells/trim_dac.spice, one line for each group of equal unit cells."""
import sys

P_SOURCE = (2.0, 8.0)
P_FRACTION = (0.84, 9.0)
P_CASCODE = (0.5, 2.0)
P_SWITCH = (1.0, 0.35)
N_SOURCE = (1.0, 8.0)
N_CASCODE = (1.0, 1.0)
INVERTER_N = (0.42, 0.25)
INVERTER_P = (0.84, 0.25)
OFF_SWITCH = (1.0, 0.15)
REFERENCE_UNITS = 39
COPY_UNITS = 8
SINK_REFERENCE_HALVES = 16
SINK_HALVES = 63
RESISTOR_P = (0.35, 40.0)
RESISTOR_N = (0.35, 170.0)

lines = []


def mos(name, drain, gate, source, bulk, model, size, units=1):
    w, l = size
    area = w * 0.29
    perimeter = 2 * (w + 0.29)
    # m repeats the unit, and mult scales its mismatch as that of m separate units summed
    group = f" m={units} mult={units}" if units > 1 else ""
    lines.append(f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={w:g} l={l:g} "
                 f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}{group}")


def resistor(name, top, bottom, size):
    w, l = size
    lines.append(f"x{name} {top} {bottom} vss sky130_fd_pr__res_high_po w={w:g} l={l:g}")


def build():
    lines.append("* trim dac")
    lines.append("* typed out by trim_dac_netlist.py")
    lines.append(".subckt trim_dac vdd vss x trim0 trim1 trim2 trim3 trim4 trim5 ib enable enable_n")
    lines.append("")

    lines.append("* pmos reference, 5 uA from ib")
    lines.append("* Units are 127 nA (w=2 l=8 lvt, 2 percent sigma). The resistor holds the cascode gate")
    lines.append("* 0.2 V below the mirror gate, so each unit keeps 0.2 V of V_SD and its cascode keeps")
    lines.append("* 0.2 V at x = 1.21 V and 1.62 V. Cascodes are w=0.5 l=2 lvt in weak inversion.")
    resistor("res_pcas", "pgate", "ib", RESISTOR_P)
    mos("ref_source", "ref_tail", "pgate", "vdd", "vdd", "pfet_01v8_lvt", P_SOURCE, REFERENCE_UNITS)
    lines.append("* long device supplies the last 0.37 unit of 5 uA / 127 nA")
    mos("ref_source_fraction", "ref_tail", "pgate", "vdd", "vdd", "pfet_01v8_lvt", P_FRACTION)
    mos("ref_cascode", "pgate", "ib", "ref_tail", "vdd", "pfet_01v8_lvt", P_CASCODE, REFERENCE_UNITS)
    lines.append("")

    lines.append("* sink reference, 8 units into 16 half units")
    lines.append("* Half units are 63.5 nA (nfet w=1 l=8, 2 percent sigma), cascodes w=1 l=1.")
    mos("copy_source", "copy_tail", "pgate", "vdd", "vdd", "pfet_01v8_lvt", P_SOURCE, COPY_UNITS)
    mos("copy_cascode", "ncas", "ib", "copy_tail", "vdd", "pfet_01v8_lvt", P_CASCODE, COPY_UNITS)
    resistor("res_ncas", "ncas", "ngate", RESISTOR_N)
    mos("sref_cascode", "ngate", "ncas", "sref_tail", "vss", "nfet_01v8", N_CASCODE, SINK_REFERENCE_HALVES)
    mos("sref_source", "sref_tail", "ngate", "vss", "vss", "nfet_01v8", N_SOURCE, SINK_REFERENCE_HALVES)
    lines.append("")

    lines.append("* power-down, source gates and cascode gate to vdd, sink gate to vss")
    mos("off_pgate", "pgate", "enable", "vdd", "vdd", "pfet_01v8", OFF_SWITCH)
    mos("off_ib", "ib", "enable", "vdd", "vdd", "pfet_01v8", OFF_SWITCH)
    mos("off_ngate", "ngate", "enable_n", "vss", "vss", "nfet_01v8", OFF_SWITCH)
    lines.append("")

    lines.append("* switch drivers")
    for k in range(6):
        mos(f"driver_on_n_b{k}", f"on_b{k}", f"trim{k}", "vss", "vss", "nfet_01v8", INVERTER_N)
        mos(f"driver_on_p_b{k}", f"on_b{k}", f"trim{k}", "vdd", "vdd", "pfet_01v8", INVERTER_P)
        mos(f"driver_off_n_b{k}", f"off_b{k}", f"on_b{k}", "vss", "vss", "nfet_01v8", INVERTER_N)
        mos(f"driver_off_p_b{k}", f"off_b{k}", f"on_b{k}", "vdd", "vdd", "pfet_01v8", INVERTER_P)
    lines.append("")

    lines.append("* steered units")
    lines.append("* Each unit is steered to x or dumped to vss, never turned off, so its cascode stays")
    lines.append("* biased. Switches are lvt (w=1 l=0.35) because at x = 0.41 V a gate at 0 V leaves")
    lines.append("* them only 0.4 V to 0.6 V of V_SG.")
    for k in range(6):
        lines.append(f"* bit {k}")
        units = 2 ** k
        mos(f"source_b{k}", f"tail_b{k}", "pgate", "vdd", "vdd", "pfet_01v8_lvt", P_SOURCE, units)
        mos(f"cascode_b{k}", f"steer_b{k}", "ib", f"tail_b{k}", "vdd", "pfet_01v8_lvt", P_CASCODE, units)
        mos(f"switch_x_b{k}", "x", f"on_b{k}", f"steer_b{k}", "vdd", "pfet_01v8_lvt", P_SWITCH, units)
        mos(f"switch_dump_b{k}", "vss", f"off_b{k}", f"steer_b{k}", "vdd", "pfet_01v8_lvt", P_SWITCH, units)
        lines.append("")

    lines.append("* fixed sink, 63 half units")
    mos("sink_cascode", "x", "ncas", "sink_tail", "vss", "nfet_01v8", N_CASCODE, SINK_HALVES)
    mos("sink_source", "sink_tail", "ngate", "vss", "vss", "nfet_01v8", N_SOURCE, SINK_HALVES)
    lines.append("")

    lines.append("* estimated wire loads, dropped when drawn")
    for net, cap in (("pgate", "40f"), ("ib", "40f"), ("ngate", "20f"), ("ncas", "20f"), ("x", "30f")):
        lines.append(f"cwire_{net} {net} vss {cap}")
    lines.append(".ends trim_dac")


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "trim_dac.spice"
    build()
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}, {sum(l.startswith('x') for l in lines)} devices")


if __name__ == "__main__":
    main()
