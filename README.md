# giant_balance

giant_balance is a balanced-output second-generation current conveyor, a hard
macro on SKY130 1.8 V devices for the bioimpedance drive of a wearable patch.
The voltage at Y is copied to X, where R_X (4 kOhm res_high_po to VMID) turns
it into I_X. ZP delivers I_X and ZN delivers -I_X, 100 uA peak for Y = VMID
+/- 0.4 V, from 1.62 V to 1.98 V and -40 C to 85 C. A 6-bit current DAC at X,
set by a successive-approximation register from a tester's sign of the DC load
current, holds the DC electrode current near zero without a coupling
capacitor. A second DAC at ZN, searched with the load centre returned to VMID,
nulls the DC current of the ZN pin as well.

```
             +-----------+ drive  +--------------------+ zp -------------+
  y -------->| follower  |------->| x_buffer           |---------------+ |
  x_sense -->| (OTA)     |<--Cc---| class AB, copies   | feed_p,feed_n | |   load
             +-----------+        +--------------------+----+          | |
                                      | x                   v          | |
  trim0..5 --> [trim_dac] ----------> x -- R_X -- vmid  [z_mirror] ----|-+-- zn
  ztrim0..5 -> [trim_dac] ------------------------------------------------+
                                                            ^ cm_gate  |
  ibias ----> [bias] -> block currents          [cm_loop] <-+- sense --+
```

The netlist has one file a block in `cells/`. `giant_balance_core` holds R_X
and the six blocks and brings out the loop-break pairs x/x_sense and
cm_drive/cm_gate. `giant_balance` joins each pair.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| vmid | input | Mid-supply reference, return of R_X and target of the common-mode loop. Drive it through 10 Ohm or less, since it carries I_X |
| ibias | input | 10 uA bias current into the pin, from a source with a real compliance (the benches use a pfet mirror), since the pin opens while powered down |
| y | input | Drive voltage, VMID +/- 0.4 V |
| x | inout | X terminal, up to 10 pF |
| zp, zn | output | I_ZP = I_X and I_ZN = -I_X |
| trim0 to trim5 | input | X trim code, offset binary, trim0 the LSB. Code 32 is the middle |
| ztrim0 to ztrim5 | input | Z- trim code at ZN, offset binary, ztrim0 the LSB. Code 32 is the middle |
| enable | input | 1.8 V logic, high runs the macro. Low pulls every current-setting gate to its off rail, opens the ibias pin and cuts the common-mode sense path, so ZP and ZN are open |

The trim register `rtl/trim_sar.sv` resets both codes to 32. On `start` it
searches the code that `target` selects (0 for X, 1 for Z-) with one bit a
clock, while the other code holds. `code_in` carries both stored codes (bits 5
to 0 for X, 11 to 6 for Z-), and while `load` is held they drive both DACs
with no clock edge needed. The production order is the X search on the
floating load, then the Z- search with the load centre returned to VMID.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | Search clock, asynchronous reset to code 32 on both DACs |
| start | input | Starts a search of the selected code |
| target | input | 0 searches trim, 1 searches ztrim |
| sign | input | Tester's comparator. X search: 1 while the DC load current flows from ZP to ZN. Z- search: 1 while the ZN pin's DC current flows into the pin |
| load, code_in[11:0] | input | Stored codes, applied while load is high and kept by a clock edge |
| trim[5:0], ztrim[5:0] | output | DAC codes |
| done, at_limit | output | Search finished, and finished at code 0 or 63 |

## Layout

Every leaf is drawn in Magic by one script a cell in `layout/`, from the PDK's
device generators. Input pairs and every mirror are common-centroid with
dummies, the sense resistors of `cm_loop` share one centroid, and each bit of
`trim_dac` is built of equal units placed common-centroid by bit inside a
ring of dummy gates. `layout/giant_balance.tcl` places the seven leaves and
R_X, joins them on metal3 and metal4 in channels between the blocks, rings
them with vss on a substrate tap and vdd on a well tap, and writes the macro's
GDS and its LEF abstract (`lef write -hide`). `make layout` writes all of them
to `build/layout/`. The sign-off extracts the leaves (capacitance only) and
simulates them in every bench, and extracts the whole macro flat for its own
configuration.

The sizes are the outlines as `make layout` prints them (at f202f42, and unchanged since).

| Cell | Size (um) |
|---|---|
| follower | 108.3 x 55.1 |
| x_buffer | 165.6 x 103.8 |
| z_mirror | 138.0 x 64.3 |
| bias | 118.5 x 45.4 |
| cm_loop | 89.6 x 46.0 |
| trim_dac (two in the macro) | 120.3 x 101.0 |
| giant_balance, the macro | 364.0 x 396.0 |

The macro's pins, from its LEF (`make layout` at f202f42). Positions are the
pin's centre along its edge, from the lower-left corner. Each signal pin is a
metal3 strip that ends on the edge. The supply pins are the two rings, on all
four sides. The LEF gives every pin its direction and use (power, ground,
analog or signal) and covers the rest of the macro with obstructions, and
inside the GDS every leaf carries the prefix giant_balance_, so that no cell name
clashes with one in your chip.

| Pin | Edge | Metal | Position (um) |
|---|---|---|---|
| vss | ring, 0.5 to 3.5 um inside every edge | met4 | |
| vdd | ring, 5.5 to 8.5 um inside every edge | met4 | |
| ibias | left | met3 | y = 242.35 |
| enable | left | met3 | y = 243.75 |
| vmid | right | met3 | y = 116.95 |
| x | right | met3 | y = 197.75 |
| zn | right | met3 | y = 201.75 |
| zp | right | met3 | y = 311.85 |
| y | right | met3 | y = 339.36 |
| trim4, trim3, trim5, trim2, trim1, trim0 | bottom | met3 | x = 94.975, 100.975, 106.49, 112.005, 121.245, 130.485 |
| ztrim4, ztrim3, ztrim5, ztrim2, ztrim1, ztrim0 | bottom | met3 | x = 227.265, 233.265, 238.78, 244.295, 253.535, 262.775 |

![giant_balance](doc/layout_giant_balance.png)
![follower](doc/layout_follower.png)
![x_buffer](doc/layout_x_buffer.png)
![z_mirror](doc/layout_z_mirror.png)
![bias](doc/layout_bias.png)
![cm_loop](doc/layout_cm_loop.png)
![trim_dac](doc/layout_trim_dac.png)

## Results

<!-- results of giant_balance: written by doc/results.py -->
Figures from `signoff run in .ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted is a drawn cell's extracted layout (capacitance only), schematic a cell not drawn yet, and configured the netlists that the configuration names, which for giant_balance are its six extracted leaves with the wire loads between them.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| Load current amplitude, 10 kHz, 0.4 V peak input, typical | at least 95, at most 105 | 99.189 | uA | tt | met | configured |
| Load current amplitude, 10 kHz, 0.4 V peak input, band set by the spread of R_X over corners and crossings plus 5 percent | at least 80, at most 125 | 90.343 | uA | ss_cold | met | configured |
| I_Z+/I_X at 100 kHz, 100 uA peak, load centre returned to VMID | at least 0.97, at most 1.03 | 0.9932 |  | ff_hot | met | configured |
| -I_Z-/I_X at 100 kHz, 100 uA peak, load centre returned to VMID | at least 0.97, at most 1.03 | 0.9949 |  | ff_hot | met | configured |
| \|I_Z+ + I_Z-\| as a share of I_Z+ at 100 kHz, load centre returned to VMID | at most 1 | 0.2136 | % | ff_hot | met | configured |
| I_Z+/I_X at 100 kHz, 100 uA peak, load centre returned to VMID, 10 mismatch samples at each process corner | at least 0.97, at most 1.03 | 0.99032 |  | ff_hot sample 2 | met | configured |
| -I_Z-/I_X at 100 kHz, 100 uA peak, load centre returned to VMID, 10 mismatch samples at each process corner | at least 0.97, at most 1.03 | 0.99053 |  | ss_cold sample 1 | met | configured |
| \|I_Z+ + I_Z-\| as a share of I_Z+ at 100 kHz, load centre returned to VMID, 10 mismatch samples at each process corner | at most 1 | 0.68344 | % | ss_cold sample 9 | met | configured |
| Load-current THD at 50 kHz, 100 uA peak | at most -46 | -49.768 | dB | tt | met | configured |
| \|DC load current\| after trim, Y at VMID | at most 500 | 136.75 | nA | ff_hot temp=27 vdd=1.8 sample 17 | met | configured |
| \|DC load current\| before trim, printed only | no limit | 2129.8 | nA | tt temp=27 vdd=1.8 sample 1 | measured (stretch) | configured |
| Largest change of trimmed DC load current from -40 C to 85 C and 1.62 V to 1.98 V, printed only | no limit | 204.88 | nA | tt temp=27 vdd=1.8 sample 1 | measured (stretch) | configured |
| \|DC current of the ZP pin\| after trim, load centre returned to VMID, Y at VMID | at most 500 | 137.63 | nA | ff_hot temp=27 vdd=1.8 sample 17 | met | configured |
| \|DC current of the ZN pin\| after trim, load centre returned to VMID, Y at VMID | at most 500 | 123.76 | nA | ff_hot temp=27 vdd=1.8 sample 17 | met | configured |
| X loop phase margin, 4 kOhm load, 10 pF on X, worst of Y at VMID and VMID +/- 0.4 V | at least 55 | 62.959 | deg | ff_hot | met | configured |
| Common-mode loop phase margin, floating 4 kOhm load, worst of 0 and 5 pF on each output and of Y at VMID and VMID +/- 0.4 V | at least 50 | 56.133 | deg | ff_hot | met | configured |
| X loop phase margin, Randles load, 10 pF on X, worst of Y at VMID and VMID +/- 0.4 V | at least 55 | 62.946 | deg | ff_hot | met | configured |
| Common-mode loop phase margin, floating Randles load, worst of 0 and 5 pF on each output | at least 50 | 57.895 | deg | tt | met | configured |
| I_Z+/I_X into the Randles load at 10 kHz, 100 uA peak, body node returned to VMID | at least 0.97, at most 1.03 | 1.0072 |  | tt | met | configured |
| -I_Z-/I_X into the Randles load at 10 kHz, 100 uA peak, body node returned to VMID | at least 0.97, at most 1.03 | 1.0072 |  | tt | met | configured |
| Settling after a supply ramp: \|V_X - V_Y\| below 5 mV and load midpoint within 10 mV of VMID | at most 50 | 10.066 | us | ff_hot | met | configured |
| Quiescent power, bias input included, Y at VMID | at most 0.7 | 0.6498 | mW | tt | met | configured |
| Output current noise at 10 kHz, estimated from .noise | at most 20 | 21.894 | pA/rtHz | ff_hot | missed (stretch) | configured |
| Largest model error on DC load current over all 64 trim codes | at most 127 | 0.01935 | nA | tt | met | configured |
| Failed checks of the self-checking trim bench around the model | at most 0 | 0 |  | tt | met | configured |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | met | configured |
| Router violations after the stock flow | at most 0 | 0 |  | tt | met | configured |
| Setup slack at the slow corner, 5 percent derate | at least 0 | 57.169 | ns | tt | met | configured |
| Hold slack at the slow corner, 5 percent derate | at least 0 | 0.974 | ns | tt | met | configured |
| Setup slack at the fast corner, 5 percent derate | at least 0 | 58.877 | ns | tt | met | configured |
| Hold slack at the fast corner, 5 percent derate | at least 0 | 0.2744 | ns | tt | met | configured |
| Least DAC output resistance at X over codes 0, 32 and 63 and X = VMID +/- 0.4 V | at least 4 | 33.62 | MOhm | ff_hot | met | configured |
| X loop unity-gain frequency at Y = VMID, 10 pF on X | at least 1 | 2.2035 | MHz | ff_hot | met | configured |
| Largest over smallest X loop unity-gain frequency over Y = VMID and VMID +/- 0.4 V | at most 1.5 | 1.2362 |  | ff_hot | met | configured |
| X loop gain magnitude at 50 kHz, Y = VMID, 10 pF on X | at least 40 | 42.998 |  | ss_cold | met | configured |
| Drift and returned-load runs whose DAC pins did not carry the code found at 27 C | at most 0 | 0 |  | tt temp=27 vdd=1.8 sample 1 | met | configured |
| Untrimmed DC load current repeated after the drift runs, less the first reading | at most 1 | 0.052 | nA | ff_hot temp=27 vdd=1.8 sample 19 | met | configured |
| Largest model error on the DC current of the ZN pin over all 64 Z- codes, load centre returned to VMID | at most 127 | 0.04515 | nA | tt | met | configured |
| Supply current of the DUT's vdd pin 30 to 50 us after enable falls, Y at VMID, ibias source on, floating load | at most 1000 | 3.4287 | nA | tt | met | configured |
| Supply current with enable low as in powerdown_supply, at ss_cold | at most 3.4 | 1.1617 | nA | ss_cold | met | configured |
| Supply current with enable low as in powerdown_supply, at ff_hot | at most 1240 | 451.71 | nA | ff_hot | met | configured |
| Largest DC current of ZP or ZN with enable low, each pin held at VMID - 0.2 V and VMID + 0.2 V | at most 50 | 36.249 | nA | ff_hot | met | configured |
| Resistance between ZP and ZN with enable low, a 0.4 V step on one held pin over the change of the other pin's current, the smaller of the two directions | at least 100 | 7914.7 | MOhm | tt | met | configured |
| Time from enable rising to the last exit from the band \|V_X - V_Y\| < 5 mV, load current within 1 percent of final, load midpoint within 10 mV of VMID, floating 4 kOhm load, Y at VMID + 0.2 V | at most 50 | 3.5017 | us | ss_cold | met | configured |
| Largest charge into ZP or ZN over 100 us after either enable edge, Randles load a side with its body returned to VMID, Y at VMID, trimmed X code | at most 1000 | 42.518 | pC | ss_cold | met | configured |
| Trimmed DC load current after a power-down cycle less that before, floating load, Y at VMID, X code found in the bench and held on the pins | at most 10 | 0 | nA | tt | met | configured |
<!-- end of results of giant_balance -->

The whole of `.ci/run` on that clone, in a fresh temporary folder with the
lock's shared folder copied beside it and an empty HOME, took 27 min 25 s on 8
cores and 137 min 15 s of user time (`time bash .ci/run`). Every configuration
ended SIGNOFF PASS, with all six planted faults caught. The 60 trim decks took
72.9 s each on average, about half of the user time. Earlier whole runs at
f202f42, 575c8ba and 3a5f243 took 19 to 25 min and 101 to 121 min of user time,
with the trim decks at 52.7 and 58.6 s in the first two. Two trim samples at
tt took 85 s on the netlists of d01d568 and 89 s on those of dd3b37e, run side
by side with `signoff sim`, so the slower decks of this run come from the
machine and not from the circuit. Later commits change documents only. For the two
printed-only rows the sign-off table gives the first sample, so their range is
given here: 24 to 2635 nA before trim, and 140 to 570 nA of drift. The drift was
9.1 to 182 nA before the balance work, and the cascode-gate clamps of the X
buffer account for most of the rise (design notes, drift and the cascode
clamps).

The balance over 100 mismatch samples a corner, with another seed, is in
`doc/balance_yield.md` (`make balance-yield at 81d2a7b`, before cm_loop, bias
and the redesigned trim_dac were drawn). The aim of a mean plus three sigma of
at most 0.85 percent was met there at tt (0.659) and ff_hot (0.645) and missed
at ss_cold (0.932), where 1 sample of 100 read over 1 percent. These figures
have not been repeated on the present netlists.

Each drawn cell has a configuration of its own, whose block bench runs on the
extracted cell alone at the same three corners.

<!-- results of follower: written by doc/results.py -->
Figures from `signoff run in .ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted is a drawn cell's extracted layout (capacitance only), schematic a cell not drawn yet, and configured the netlists that the configuration names, which for giant_balance are its six extracted leaves with the wire loads between them.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| Open-loop DC gain of the follower alone from Y to drive, Y at VMID, drive held at its X-loop level | at least 50 | 56.914 | dB | ff_hot | met | extracted |
<!-- end of results of follower -->

<!-- results of x_buffer: written by doc/results.py -->
Figures from `signoff run in .ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted is a drawn cell's extracted layout (capacitance only), schematic a cell not drawn yet, and configured the netlists that the configuration names, which for giant_balance are its six extracted leaves with the wire loads between them.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| I_ZP/I_X of the X buffer alone at 100 kHz, 100 uA peak at X, ZP returned to VMID through 2 kOhm | at least 0.97, at most 1.03 | 1.0068 |  | tt | met | extracted |
<!-- end of results of x_buffer -->

<!-- results of z_mirror: written by doc/results.py -->
Figures from `signoff run in .ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted is a drawn cell's extracted layout (capacitance only), schematic a cell not drawn yet, and configured the netlists that the configuration names, which for giant_balance are its six extracted leaves with the wire loads between them.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| \|I_ZN + I_F\| as a share of I_F at 100 kHz, 100 uA peak, where I_F is the net current of the two feed copies, ZN returned to VMID through 2 kOhm | at most 1 | 0.90182 | % | ff_hot | met | extracted |
<!-- end of results of z_mirror -->

<!-- results of bias: written by doc/results.py -->
Figures from `signoff run in .ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted is a drawn cell's extracted layout (capacitance only), schematic a cell not drawn yet, and configured the netlists that the configuration names, which for giant_balance are its six extracted leaves with the wire loads between them.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| Largest error of any bias output against its share of ibias, ibias 10 uA, each output pin held at the voltage that its block gives it, enable high | at most 3 | 0.47446 | % | ff_hot | met | extracted |
<!-- end of results of bias -->

<!-- results of cm_loop: written by doc/results.py -->
Figures from `signoff run in .ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted is a drawn cell's extracted layout (capacitance only), schematic a cell not drawn yet, and configured the netlists that the configuration names, which for giant_balance are its six extracted leaves with the wire loads between them.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| Smaller of the DC resistances from ZP and from ZN to the sense midpoint, enable high | at least 200 | 242.83 | kOhm | ff_hot | met | extracted |
<!-- end of results of cm_loop -->

<!-- results of trim_dac: written by doc/results.py -->
Figures from `signoff run in .ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted is a drawn cell's extracted layout (capacitance only), schematic a cell not drawn yet, and configured the netlists that the configuration names, which for giant_balance are its six extracted leaves with the wire loads between them.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| Largest difference of a code step of the output current from 127 nA, over the 63 steps, in units of 127 nA, output at VMID, bias input fed as the bias block feeds it | at most 0.5 | 0.044744 | LSB | ff_hot | met | extracted |
<!-- end of results of trim_dac -->

The assembled macro has a configuration of its own, `signoff/macro.toml`,
which extracts it flat with every wire between its blocks and runs the
transfer bench on it.

<!-- results of macro: written by doc/results.py -->
Figures from `signoff run in .ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`. The Netlist column says which netlists each figure was simulated on: extracted is a drawn cell's extracted layout (capacitance only), schematic a cell not drawn yet, and configured the netlists that the configuration names, which for giant_balance are its six extracted leaves with the wire loads between them.

| Row | Limit | Worst | Unit | Where | Status | Netlist |
|---|---|---|---|---|---|---|
| \|I_Z+ + I_Z-\| as a share of I_Z+ at 100 kHz, 100 uA peak, load centre returned to VMID, on the whole extracted macro with every wire between its blocks | at most 1 | 0.2129 | % | ff_hot | met | extracted |
<!-- end of results of macro -->

Six faults are planted by the sign-off in a copy of the project, each a slip
that a designer could make, and each must turn a passing row into a failing
one. The two in cm_loop are drawn in its layout script.

| Fault | Slip | Caught by |
|---|---|---|
| z_mirror_copy_on_reference | One copy unit of the drawn nmos Z- mirror has its drain on the reference bus | z_mirror_error, z_mirror configuration |
| trim_dac_unit_on_wrong_bit | One bit-5 unit of the drawn DAC array has its drain on bit 4's track, so the bits hold 31 and 17 units | trim_dac_steps, trim_dac configuration |
| cm_loop_inputs_swapped | The gates of the common-mode amplifier pair are swapped, so the loop's feedback turns positive | startup, giant_balance configuration |
| x_dac_bits_swapped | The core wires trim3 and trim4 to each other's bit of the X DAC, so the DAC alone measures right but the macro is 8 LSB off wherever one of the two is set | model_agreement, giant_balance configuration |
| sar_z_sign_inverted | The Z- search keeps the bit on the opposite sign, so it runs the code to a limit | sar_bench, giant_balance configuration |
| cm_loop_sense_cut_shorted | The gates of the sense-cut transmission gates are tied to the rails instead of enable and enable_n, so the sense path still joins ZP to ZN when powered down | powerdown_zp_zn_resistance, giant_balance configuration |

## Model, trim logic and flow

`model/giant_balance_model.sv` is a real-number SystemVerilog model of the
macro for mixed-signal benches. The command bench `model` takes its parameters
from simulations of the blocks at its corner, then compares it with the
transistors at all 64 codes of each DAC in one ngspice run of operating
points. `make linearity` and `make model-thd` use the model for records too
long for CI and write them to `doc/model_records.md`.

The trim register is checked by the self-checking testbench in `tb/`, run in
Icarus by the command bench `sar`, with a reset test that fails on any
unknown output. The command bench `sar_flow` takes `rtl/trim_sar.sv` through
the stock OpenROAD flow on sky130_fd_sc_hd at 10 MHz (`flow/run.sh`) and times
the routed block at the slow and fast corners with a 5 percent derate. The
flow's own `make lvs` is not used, because it fails as installed.

The datasheet, `doc/datasheet.md`, is the user guide of the macro.

The trim yield over 200 mismatch samples at tt is recorded in
`doc/trim_yield.md`, the balance over 100 mismatch samples at each corner in
`doc/balance_yield.md`, and the crossings of process, supply, temperature and
resistor corners in `doc/crossings.md`. The open items, with their reasons,
are in `signoff/pending`. The design
review is in `doc/design_review.rst`, and the failures met while designing in
`doc/design_notes.md`.

## Set-up

The project needs the sign-off command `signoff`, installed on this machine,
which runs the benches at every corner and holds each figure to the
specification. Only its last line SIGNOFF PASS means signed off. It also needs
ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Magic, Yosys,
OpenROAD with OpenSTA, the OpenROAD flow scripts under `$FLOW_HOME`, Python
3.11 or later, and the SKY130 PDK under `$PDK_ROOT`. `make plots` needs the
klayout Python module (`$PYTHON_EXE`) and matplotlib in `python3`.

These commands cover the work:

| Command | What it does |
|---|---|
| `make layout` | Draws the six leaves and the assembled macro, with its LEF, into `build/layout/` with Magic |
| `make signoff` | Builds the SAR library for d_cosim and the layouts, and runs `signoff run` on every configuration in `signoff/` |
| `make test` | Builds, runs the project's own tests (`tests/run`), then the sign-off |
| `make plots` | Redraws the layout pictures and the datasheet's plots in `doc/` |
| `make linearity` | Records the DC current over every code of both DACs from the model in `doc/model_records.md` |
| `make model-thd` | Records the model's THD against amplitude and frequency in `doc/model_records.md` |
| `make trim-yield` | Runs the trim bench on 200 mismatch samples at tt and records it in `doc/trim_yield.md` |
| `make balance-yield` | Runs the transfer bench on 100 mismatch samples at each corner, with a seed of its own, and records the balance in `doc/balance_yield.md` |
| `make crossings` | Runs the short benches and the trim at the crossings, recorded in `doc/crossings.md` |

While designing, run one bench at one corner, for example
`signoff sim signoff/giant_balance.toml transfer --corner tt`. After a full
run, `doc/results.py signoff/NAME.toml build/signoff/NAME/spec "RUN" README.md`
rewrites the results table of that configuration above.
