#!/usr/bin/env python3
"""Type out cells/trim_dac.spice from the unit sizes below."""
import sys

UNIT = (2.0, 8.0)
REFERENCE = (23.0, 8.0)
REFERENCE_FINGERS = 4
P_CASCODE = (2.0, 8.0)
SWITCH_L = 0.35
SWITCH_W = (1.0, 1.0, 1.0, 2.0, 4.0, 8.0)
N_SOURCE = (15.75, 8.0)
N_CASCODE = (15.75, 1.0)
SINK_FINGERS = 4
INVERTER_N = (0.42, 0.25)
INVERTER_P = (0.84, 0.25)
OFF_SWITCH = (1.0, 0.15)
COPY_UNITS = 8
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
    lines.append("* Units are 127 nA (w=2 l=8 lvt, 2 percent sigma). The reference is four wide fingers")
    lines.append("* at the units' current density, sized for a 127 nA step at tt, because it sets only the")
    lines.append("* step's scale. The resistor holds the cascode gate 0.2 V below the mirror gate.")
    resistor("res_pcas", "pgate", "ib", RESISTOR_P)
    mos("ref_source", "ref_tail", "pgate", "vdd", "vdd", "pfet_01v8_lvt", REFERENCE, REFERENCE_FINGERS)
    mos("ref_cascode", "pgate", "ib", "ref_tail", "vdd", "pfet_01v8_lvt", (39 * P_CASCODE[0], P_CASCODE[1]))
    lines.append("")

    lines.append("* sink reference, 8 units into a quarter of the sink")
    mos("copy_source", "copy_tail", "pgate", "vdd", "vdd", "pfet_01v8_lvt", UNIT, COPY_UNITS)
    mos("copy_cascode", "ncas", "ib", "copy_tail", "vdd", "pfet_01v8_lvt", (COPY_UNITS * P_CASCODE[0], P_CASCODE[1]))
    resistor("res_ncas", "ncas", "ngate", RESISTOR_N)
    sref = (N_SOURCE[0] * 16 / 15.75, N_SOURCE[1])
    mos("sref_cascode", "ngate", "ncas", "sref_tail", "vss", "nfet_01v8", (sref[0], N_CASCODE[1]))
    mos("sref_source", "sref_tail", "ngate", "vss", "vss", "nfet_01v8", sref)
    lines.append("")

    lines.append("* power-down, source gates and cascode gate to vdd, sink gate to vss")
    mos("off_pgate", "pgate", "enable", "vdd", "vdd", "pfet_01v8", OFF_SWITCH)
    mos("off_ib", "ib", "enable", "vdd", "vdd", "pfet_01v8", OFF_SWITCH)
    mos("off_ngate", "ngate", "enable_n", "vss", "vss", "nfet_01v8", OFF_SWITCH)
    lines.append("")

    lines.append("* switch drivers")
    lines.append("* The dump switch takes its bit straight from the pin, and the x switch its complement.")
    for k in range(6):
        mos(f"driver_n_b{k}", f"on_b{k}", f"trim{k}", "vss", "vss", "nfet_01v8", INVERTER_N)
        mos(f"driver_p_b{k}", f"on_b{k}", f"trim{k}", "vdd", "vdd", "pfet_01v8", INVERTER_P)
    lines.append("")

    lines.append("* steered units")
    lines.append("* A bit's units share one cascode and one switch pair. Each bit is steered to x or")
    lines.append("* dumped to vss, never turned off, so its cascode stays biased.")
    for k in range(6):
        lines.append(f"* bit {k}")
        units = 2 ** k
        switch = (SWITCH_W[k], SWITCH_L)
        mos(f"source_b{k}", f"tail_b{k}", "pgate", "vdd", "vdd", "pfet_01v8_lvt", UNIT, units)
        cascode = (2 * P_CASCODE[0], 2 * P_CASCODE[1]) if k == 0 else (units * P_CASCODE[0], P_CASCODE[1])
        mos(f"cascode_b{k}", f"steer_b{k}", "ib", f"tail_b{k}", "vdd", "pfet_01v8_lvt", cascode)
        mos(f"switch_x_b{k}", "x", f"on_b{k}", f"steer_b{k}", "vdd", "pfet_01v8_lvt", switch)
        mos(f"switch_dump_b{k}", "vss", f"trim{k}", f"steer_b{k}", "vdd", "pfet_01v8_lvt", switch)
        lines.append("")

    lines.append("* fixed sink, 31.5 units")
    mos("sink_cascode", "x", "ncas", "sink_tail", "vss", "nfet_01v8", N_CASCODE, SINK_FINGERS)
    mos("sink_source", "sink_tail", "ngate", "vss", "vss", "nfet_01v8", N_SOURCE, SINK_FINGERS)
    lines.append(".ends trim_dac")


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "trim_dac.spice"
    build()
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}, {sum(l.startswith('x') for l in lines)} devices")


if __name__ == "__main__":
    main()
