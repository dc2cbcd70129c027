# giant_balance datasheet

giant_balance is a hard macro on SKY130 1.8 V devices that drives a pair of
bioimpedance electrodes with equal and opposite currents. It is a
balanced-output second-generation current conveyor. A follower amplifier and a
class-AB buffer force the voltage at X to follow Y, and R_X (4 kOhm of
res_high_po from X to VMID) turns it into

    I_X = (V_Y - VMID) / R_X

Copies of the buffer's output devices deliver I_ZP = I_X at ZP, and a second
pair of copies feeds two inverting mirrors that deliver I_ZN = -I_X at ZN. An
input of VMID +/- 0.4 V therefore gives 100 uA peak. A common-mode loop senses
the load midpoint through two resistors of at least 200 kOhm and steers the ZN
sink until the midpoint sits at VMID, so a floating load has a defined output
level.

Two 6-bit current DACs hold the DC electrode current near zero without a
coupling capacitor. The X DAC adds (code - 31.5) x 127 nA into X and the Z- DAC
the same into ZN. Their codes come from the trim register `rtl/trim_sar.sv`,
which you place with the chip's logic, or from stored codes.

## Pins

giant_balance is a hard macro of 364.0 x 396.0 um. Each signal pin is a metal3
strip that ends on the macro's edge, and the supply pins are two rings in
metal4 on all four sides, vss outside (0.5 to 3.5 um from every edge) and vdd
inside (5.5 to 8.5 um). Edges, metals and positions are those of its LEF
(`make layout` at f202f42), and positions are the pin's centre along its edge
from the lower-left corner.

| Pin | Direction | Edge | Metal | Position (um) | Function |
|---|---|---|---|---|---|
| vdd, vss | supply | rings | met4 | | 1.62 V to 1.98 V |
| vmid | input | right | met3 | y = 116.95 | Mid-supply reference. Return of R_X and target of the common-mode loop |
| ibias | input | left | met3 | y = 242.35 | Bias current, 10 uA into the pin |
| y | input | right | met3 | y = 339.36 | Drive voltage, VMID +/- 0.4 V. A gate input |
| x | inout | right | met3 | y = 197.75 | X terminal. Leave it open, or connect a test pad of up to 10 pF. Any current drawn from X appears at both outputs |
| zp | output | right | met3 | y = 311.85 | I_ZP = I_X, to the first electrode |
| zn | output | right | met3 | y = 201.75 | I_ZN = -I_X, to the second electrode |
| trim0 to trim5 | input | bottom | met3 | x = 130.485, 121.245, 112.005, 100.975, 94.975, 106.49 | X DAC code, offset binary, trim0 the LSB. Code 32 is the middle |
| ztrim0 to ztrim5 | input | bottom | met3 | x = 262.775, 253.535, 244.295, 233.265, 227.265, 238.78 | Z- DAC code, offset binary, ztrim0 the LSB. Code 32 is the middle |
| enable | input | left | met3 | y = 243.75 | 1.8 V logic. High runs the macro, low powers it down (see Power-down) |

## Operating conditions

Every figure in the specification tables below was simulated under these
conditions, and the macro is not verified outside them.

| Condition | Range | Note |
|---|---|---|
| Supply | 1.62 V to 1.98 V | |
| Temperature | -40 C to 85 C | |
| ibias | 10 uA into the pin | Sunk by a cascoded nfet diode behind a series switch, so feed it from a current source to vdd with a real compliance, such as a pfet mirror. While powered down the pin is open |
| VMID | vdd/2, through 10 Ohm or less | It sinks and sources the whole of I_X, so a high source impedance moves the reference by I_X times that impedance |
| Y | VMID +/- 0.4 V, through up to 1 kOhm | |
| Load | 4 kOhm floating between ZP and ZN, or 2 x 2 kOhm with the centre returned to VMID | The outputs swing about +/- 0.2 V around VMID at 100 uA peak |
| Electrode load | Randles model per side (100 Ohm, then 10 kOhm in parallel with 100 nF) | Covered at 10 kHz |
| Output capacitance | 0 to 5 pF on each of ZP and ZN | Pad and trace |
| X capacitance | up to 10 pF | |
| Trim inputs | 0 V and vdd, through 1 kOhm with 1 ns edges | |
| enable | 0 V and vdd, through 1 kOhm | |

The amplitude of I_X follows R_X, whose sheet resistance moves by about 14
percent between the resistor corners. The load current is held within 95 to
105 uA at tt and within 80 to 125 uA over all corners for 0.4 V peak at Y. If
your application needs a tighter absolute current, calibrate the amplitude of
Y. The ratios I_ZP/I_X and -I_ZN/I_X and the balance of the two outputs do not
depend on R_X.

On a floating load the two pin currents are equal and opposite by Kirchhoff's
law, and only the load current matters. With the load centre returned to VMID
(the body held by a reference electrode) any difference between I_ZP and -I_ZN
flows into the body, so the balance rows are measured on that load.

## Trimming in production

The trim register searches one code at a time, one bit a clock edge, while
your tester supplies the sign of a DC current with Y held at VMID. The X search
comes first, on the floating load, and nulls the DC load current. The Z- search
follows with the load centre returned to VMID, and nulls the DC current that is
left in the ZN pin. On a floating load the common-mode loop absorbs the Z-
DAC's current, so the second search does not undo the first.

| Port | Direction | Function |
|---|---|---|
| clk | input | Search clock |
| rst_n | input | Asynchronous reset, active low. Both codes go to 32 |
| start | input | Starts a search of the selected code at its next rising clock edge |
| target | input | 0 searches trim, 1 searches ztrim. The other code holds |
| sign | input | Tester's comparator, sampled on each rising clock edge of a search |
| load | input | Applies code_in to both DACs while high, and a rising clock edge stores it |
| code_in[11:0] | input | Stored codes: bits 5 to 0 for trim, 11 to 6 for ztrim |
| trim[5:0], ztrim[5:0] | output | DAC codes, to trim0 to trim5 and ztrim0 to ztrim5 |
| done | output | Search finished, or codes loaded |
| at_limit | output | The last search ended at code 0 or 63 |

The register keeps the bit under test when sign is 1.

| Search | Load | sign is 1 while | A higher code |
|---|---|---|---|
| X (target 0) | 4 kOhm floating | The DC load current flows from ZP to ZN | Sources more current into X and lowers the load current |
| Z- (target 1) | 2 x 2 kOhm, centre returned to VMID | The DC current of ZN flows into the pin | Sources more current into ZN and lowers the current into the pin |

A production trim runs these steps:
1. Power the macro, apply ibias, hold Y at VMID and pulse rst_n low.
2. Connect the floating load, set target to 0 and hold start high for exactly
   one rising edge of clk. A start that is still high at the next edge
   restarts the search.
3. Give six more rising edges, with sign valid before each one. done rises
   after the sixth.
4. Return the load centre to VMID, set target to 1 and repeat steps 2 and 3
   with the sign of the ZN pin current.
5. Read trim and ztrim, and store them if at_limit is low.

A 16 LSB code step, the largest of a search, settled within 10 nA in 0.25 us
at ss_cold in a transient run outside CI with the codes on voltage sources
(design notes, Trim settling and the search clock). The trim bench clocks the
register at 2 MHz, and the trim rows in the table below meet the 500 nA limit
with that timing. A
slower clock is always allowed. Your comparator must
resolve the sign of currents well below one LSB (127 nA), because the residual
after trim is set by where the sign changes.

at_limit means the offset lies outside the DAC range of about +/- 4 uA, or the
sign never changed (an open load or a stuck comparator). Reject such a part.
Over 200 mismatch samples at tt the X searches ended between codes 15 and 50
and the Z- searches between 18 and 47, with none at a limit (Trim yield document,
`make trim-yield at 59ee2b1`, on the extracted drawn cells and the other
cells as schematics).

In the field, hold load high with the stored codes on code_in. Both DACs take
the codes with no clock edge, so the electrodes see the trimmed current even
where the clock is tied off. done stays high and at_limit low while load is
held.

The trim is made at 27 C and 1.8 V. The DC load current then moves with
temperature and supply (the drift row in the specification table), and this
drift is printed but not held to a limit.

## Power-down

Hold enable low to power the macro down between measurements. Every gate that
sets a current is then pulled to its off rail by a switch of its own in the
leaf cells, the output devices' gates among them, so the macro draws only
leakage and ZP and ZN are open. The ibias pin opens too, through a switch in
series with its diode, so a bias source left on draws nothing. X rests at VMID
through R_X. The common-mode sense path is cut at its midpoint, so nothing
joins ZP to ZN, and an ECG front end can share the electrodes while the macro
is powered down.

The trim codes are not stored in the macro. Keep them on trim0 to trim5 and
ztrim0 to ztrim5 across the power-down, and the trimmed DC load current returns
to its value before (row powerdown_trim_kept).

After enable rises, X follows Y within 5 mV, the load current is within 1
percent of its final value and the load midpoint within 10 mV of VMID within
the wake-up time of the table below. Each enable edge moves a small charge into
each electrode (row powerdown_edge_charge). At 20 edges a second, 1 nC an edge
would be 20 nA of average electrode current, so the figure in the table is
small against the trimmed DC current.

The power-down rows are measured by the bench `powerdown` with enable driven
through 1 kOhm with 10 ns edges, and the supply current is that of the vdd pin
alone, 30 to 50 us after enable falls, with the ibias source on.

## Real-number model

`model/giant_balance_model.sv` holds the module `giant_balance_model`, a
real-number model of the whole macro for a mixed-signal testbench. It covers
transfer, bandwidth, offset and both DACs. Its DC load current at every X code
and its ZN pin current at every Z- code are compared with the transistors (the
two model agreement rows below). Use the timescale 1ns/1ps, and give every real
port and parameter in SI units (V, A, Hz, s).

| Port | Type | Meaning |
|---|---|---|
| vdd, vss, vmid, y | input real | Supply, ground, mid-supply reference and drive voltage (V) |
| ibias | input real | Bias current into the ibias pin (A), 10 uA nominal |
| enable | input logic | 1 runs the model. 0 or unknown powers it down, with every current 0 and x at vmid |
| trim[5:0], ztrim[5:0] | input logic | X and Z- codes, offset binary, code 32 is the middle |
| returned | input logic | Load state of your testbench, not a pin of the macro. 0 for the floating 4 kOhm load between ZP and ZN, 1 with its centre (2 x 2 kOhm) returned to VMID |
| x | output real | Voltage at X (V) |
| i_x | output real | Current through R_X from X to VMID (A) |
| i_zp, i_zn | output real | Current out of the ZP and ZN pins into the load (A) |
| i_load | output real | Current through the load from ZP to ZN (A) |

On the floating load i_load equals i_zp and -i_zn. On the returned load it is
(i_zp - i_zn)/2. The model gives zero currents when vdd is below about 1.5 V,
ibias below half its value or enable not high, so your testbench sees an
unpowered macro as dead. It starts its X loop from rest when it powers up, so
it wakes faster than the transistors (see Power-down). It leaves out noise, the dependence on supply and temperature, output
compliance and the current that charges the capacitance at X, among others
that the model file lists, so use the transistor netlists for those. An
unknown trim bit counts as 0.

Two parameters place a known offset for a test of the trim:

| Parameter | Default | Meaning |
|---|---|---|
| LOAD_OFFSET | 0 | DC load current (A) on the floating load with y = vmid and trim = 32 |
| ZN_OFFSET | 0 | DC current (A) out of ZN on the returned load with y = vmid and both codes at 32, in excess of what the transfer carries from the X side |

The other parameters default to the design's nominal values. The model bench
(`signoff sim signoff/giant_balance.toml model --corner CORNER`) takes them
from block simulations at a corner and prints them, so you can override the
defaults for that corner.

A trim bench drives the register's sign from the model, and switches
`returned` with target:

```systemverilog
giant_balance_model #(.LOAD_OFFSET(1.2e-6), .ZN_OFFSET(-0.6e-6)) macro (
  .vdd(1.8), .vss(0.0), .vmid(0.9), .y(0.9), .ibias(10e-6), .enable(1'b1),
  .trim(trim), .ztrim(ztrim), .returned(target),
  .x(), .i_x(), .i_zp(), .i_zn(i_zn), .i_load(i_load)
);

assign sign = target ? (i_zn < 0.0) : (i_load > 0.0);
```

## Specification

Each row below is a row of the sign-off configuration `signoff/giant_balance.toml`
with the specification's limits that it includes, of the configuration of
one drawn cell (`signoff/follower.toml`, `signoff/x_buffer.toml`,
`signoff/z_mirror.toml`, `signoff/bias.toml`, `signoff/cm_loop.toml`,
`signoff/trim_dac.toml`), or of the whole drawn macro (`signoff/macro.toml`). Worst is the worst figure over the corners and
mismatch samples that the row covers, found at Where. The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and
ff_hot (1.98 V, 85 C, resistors and capacitors low).

The Source column says what each figure was simulated on:

| Source | Meaning |
|---|---|
| configured | The netlists that the configuration names: the six leaves extracted from their layouts (capacitance only), with the wire loads between them taken from the drawn macro |
| extracted | One drawn cell alone, extracted from its layout, or under Whole drawn macro the macro extracted flat with every wire between its blocks |
| model against ... | The real-number model compared with the transistors named |
| trim_sar RTL around the model | The trim register's RTL in a self-checking testbench around the real-number model |
| trim_sar RTL | The trim register's RTL alone |
| trim_sar routed by the stock flow | The trim register on sky130_fd_sc_hd after the stock OpenROAD flow |

A status of open marks a row that stands in the project's list of open items,
given with its reason under the table. A stretch row is printed and gates
nothing.

### Macro

<!-- specification of giant_balance: written by doc/datasheet_results.py -->
Figures from `.ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`.

| Row | Limit | Worst | Unit | Where | Status | Source |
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
| \|DC load current\| before trim, printed only | no limit | 24.482 to 2635.1 | nA | range over every run | measured (stretch) | configured |
| Largest change of trimmed DC load current from -40 C to 85 C and 1.62 V to 1.98 V, printed only | no limit | 140.4 to 570.25 | nA | range over every run | measured (stretch) | configured |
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
| Largest model error on DC load current over all 64 trim codes | at most 127 | 0.01935 | nA | tt | met | model against configured |
| Failed checks of the self-checking trim bench around the model | at most 0 | 0 |  | tt | met | trim_sar RTL around the model |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | met | trim_sar RTL |
| Router violations after the stock flow | at most 0 | 0 |  | tt | met | trim_sar routed by the stock flow |
| Setup slack at the slow corner, 5 percent derate | at least 0 | 57.169 | ns | tt | met | trim_sar routed by the stock flow |
| Hold slack at the slow corner, 5 percent derate | at least 0 | 0.974 | ns | tt | met | trim_sar routed by the stock flow |
| Setup slack at the fast corner, 5 percent derate | at least 0 | 58.877 | ns | tt | met | trim_sar routed by the stock flow |
| Hold slack at the fast corner, 5 percent derate | at least 0 | 0.2744 | ns | tt | met | trim_sar routed by the stock flow |
| Least DAC output resistance at X over codes 0, 32 and 63 and X = VMID +/- 0.4 V | at least 4 | 33.62 | MOhm | ff_hot | met | configured |
| X loop unity-gain frequency at Y = VMID, 10 pF on X | at least 1 | 2.2035 | MHz | ff_hot | met | configured |
| Largest over smallest X loop unity-gain frequency over Y = VMID and VMID +/- 0.4 V | at most 1.5 | 1.2362 |  | ff_hot | met | configured |
| X loop gain magnitude at 50 kHz, Y = VMID, 10 pF on X | at least 40 | 42.998 |  | ss_cold | met | configured |
| Drift and returned-load runs whose DAC pins did not carry the code found at 27 C | at most 0 | 0 |  | tt temp=27 vdd=1.8 sample 1 | met | configured |
| Untrimmed DC load current repeated after the drift runs, less the first reading | at most 1 | 0.052 | nA | ff_hot temp=27 vdd=1.8 sample 19 | met | configured |
| Largest model error on the DC current of the ZN pin over all 64 Z- codes, load centre returned to VMID | at most 127 | 0.04515 | nA | tt | met | model against configured |
| Supply current of the DUT's vdd pin 30 to 50 us after enable falls, Y at VMID, ibias source on, floating load | at most 1000 | 3.4287 | nA | tt | met | configured |
| Supply current with enable low as in powerdown_supply, at ss_cold | at most 3.4 | 1.1617 | nA | ss_cold | met | configured |
| Supply current with enable low as in powerdown_supply, at ff_hot | at most 1240 | 451.71 | nA | ff_hot | met | configured |
| Largest DC current of ZP or ZN with enable low, each pin held at VMID - 0.2 V and VMID + 0.2 V | at most 50 | 36.249 | nA | ff_hot | met | configured |
| Resistance between ZP and ZN with enable low, a 0.4 V step on one held pin over the change of the other pin's current, the smaller of the two directions | at least 100 | 7914.7 | MOhm | tt | met | configured |
| Time from enable rising to the last exit from the band \|V_X - V_Y\| < 5 mV, load current within 1 percent of final, load midpoint within 10 mV of VMID, floating 4 kOhm load, Y at VMID + 0.2 V | at most 50 | 3.5017 | us | ss_cold | met | configured |
| Largest charge into ZP or ZN over 100 us after either enable edge, Randles load a side with its body returned to VMID, Y at VMID, trimmed X code | at most 1000 | 42.518 | pC | ss_cold | met | configured |
| Trimmed DC load current after a power-down cycle less that before, floating load, Y at VMID, X code found in the bench and held on the pins | at most 10 | 0 | nA | tt | met | configured |

Parts of the specification still open:

| Item | State |
|---|---|
| output_noise_stretch | missed stretch row after three recorded attempts, 21.9 pA/rtHz at ff_hot against 20, with 19.8 at tt and 19.1 at ss_cold (.ci/run at e16c193, and the same with all six leaves drawn at f202f42 and at d01d568); it was 20.8 at ff_hot before the Z+ copy gate resistors of the balance work, which add about 0.7 to 1 pA/rtHz. Attempts: the follower's nmos mirror was lengthened to l=6 (30.1 to about 18 at tt), and two shorter mirrors were tried (design notes, output noise) |
| balance_margin_aim | aim of the balance over 100 mismatch samples missed after recorded attempts (design notes, balance margin): mean + 3 sigma 0.932 percent at ss_cold against 0.85 (0.659 at tt, 0.645 at ff_hot), in-phase sigma 0.244 at tt and 0.352 at ss_cold against 0.2, 1 of 100 samples over the 1 percent limit at ss_cold (make balance-yield at 81d2a7b); the quadrature part (0.009 sigma) and the nominal (0.05 to 0.22 percent) meet it |
| trim_drift_clamps | printed-only drift rose to 158 to 527 nA (.ci/run at e16c193), 149 to 565 nA with all six leaves drawn (.ci/run at f202f42), 140 to 570 nA after the common-mode margin fix (.ci/run at d01d568), from 9.1 to 182 nA, because the X buffer's cascode-gate clamps conduct near standby and move the copies' V_DS with temperature (design notes, drift and the cascode clamps); a clamp that stays off at standby at every temperature is not built yet |
| magic_drc_before_gds | finding of the leaf drawing for the machine's known traps, which this project does not edit: in a cell script, Magic's full-rule DRC (drc style drc(full)) run before `gds write` dropped the high-resistance poly marker (86/20) and the rpm implant from the written GDS, so the poly resistors extracted as generic poly and LVS failed; the shared write-out in layout/shapes.tcl runs the full rules only after writing |
<!-- end of specification of giant_balance -->

The balance row under mismatch holds 10 samples a corner. Over 100 samples a
corner with another seed (Balance yield document, `make balance-yield at
81d2a7b`, before cm_loop, bias and the redesigned trim_dac were drawn), the
mean plus three sigma of the balance is 0.659 percent at tt, 0.932 at ss_cold
and 0.645 at ff_hot, and 1 sample of 100 at ss_cold reads 1.068 percent. These
figures have not been repeated on the present netlists. Some ss_cold parts
exceed the 1 percent limit. In that run the spread is set by the in-phase part
(0.35 percent sigma at ss_cold), because the part in quadrature has a sigma of
0.01 percent.

### Drawn cells

<!-- specification of follower: written by doc/datasheet_results.py -->
Figures from `.ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`.

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| Open-loop DC gain of the follower alone from Y to drive, Y at VMID, drive held at its X-loop level | at least 50 | 56.914 | dB | ff_hot | met | extracted |
<!-- end of specification of follower -->

<!-- specification of x_buffer: written by doc/datasheet_results.py -->
Figures from `.ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`.

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| I_ZP/I_X of the X buffer alone at 100 kHz, 100 uA peak at X, ZP returned to VMID through 2 kOhm | at least 0.97, at most 1.03 | 1.0068 |  | tt | met | extracted |
<!-- end of specification of x_buffer -->

<!-- specification of z_mirror: written by doc/datasheet_results.py -->
Figures from `.ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`.

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| \|I_ZN + I_F\| as a share of I_F at 100 kHz, 100 uA peak, where I_F is the net current of the two feed copies, ZN returned to VMID through 2 kOhm | at most 1 | 0.90182 | % | ff_hot | met | extracted |
<!-- end of specification of z_mirror -->

<!-- specification of bias: written by doc/datasheet_results.py -->
Figures from `.ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`.

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| Largest error of any bias output against its share of ibias, ibias 10 uA, each output pin held at the voltage that its block gives it, enable high | at most 3 | 0.47446 | % | ff_hot | met | extracted |
<!-- end of specification of bias -->

<!-- specification of cm_loop: written by doc/datasheet_results.py -->
Figures from `.ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`.

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| Smaller of the DC resistances from ZP and from ZN to the sense midpoint, enable high | at least 200 | 242.83 | kOhm | ff_hot | met | extracted |
<!-- end of specification of cm_loop -->

<!-- specification of trim_dac: written by doc/datasheet_results.py -->
Figures from `.ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`.

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| Largest difference of a code step of the output current from 127 nA, over the 63 steps, in units of 127 nA, output at VMID, bias input fed as the bias block feeds it | at most 0.5 | 0.044744 | LSB | ff_hot | met | extracted |
<!-- end of specification of trim_dac -->

### Whole drawn macro

<!-- specification of macro: written by doc/datasheet_results.py -->
Figures from `.ci/run on a clean clone of d01d568, with the locked limits compared, 2026-12-25`.

| Row | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|
| \|I_Z+ + I_Z-\| as a share of I_Z+ at 100 kHz, 100 uA peak, load centre returned to VMID, on the whole extracted macro with every wire between its blocks | at most 1 | 0.2129 | % | ff_hot | met | extracted |
<!-- end of specification of macro -->

### Model records

Records too long for a sign-off run are made on the model alone and kept in
the Model records document, which `make linearity` and `make model-thd` write
again. In `make linearity and make model-thd at d09c067`, with parameters from
the six extracted leaves at tt, both DACs are monotonic, with DNL below 0.031
LSB and INL below 0.025 LSB. The LSB is 125.8 nA on the floating load and
116.9 nA at the ZN pin. The model takes its DAC weights from the DAC alone
without mismatch, so these show the systematic error of the weights only, and
the trim rows above cover the spread of real parts. The model's THD at 50 kHz
rises from -63.0 dB at 10 uA peak to -51.1 dB at 125 uA peak. At 100 uA peak it rises with frequency,
to -45.3 dB at 100 kHz (above the -46 dB that the limit sets at 50 kHz) and
-39.4 dB at 200 kHz.

To write these tables again after a run, give each configuration its spec
folder and the run's name:

```sh
for name in giant_balance follower x_buffer z_mirror bias cm_loop trim_dac macro; do
  python3 doc/datasheet_results.py signoff/$name.toml build/signoff/$name/spec "RUN" doc/datasheet.md
done
```

In place of a spec folder the script also reads the results table of a
configuration that `doc/results.py` wrote into README.md.

## Plots

`make plots` draws every plot below after `make model-thd`. Each plot names the
run that made it in its lower right corner.

![Output currents over one cycle](cycle.png)

Output currents over one cycle at 10 kHz with 0.4 V peak at Y, at tt, simulated
by ngspice on the six extracted leaves (`doc/plots/cycle.sp`). The upper plot is the
current through the floating load. The lower plot shows the two pin currents
with the load centre returned to VMID, since on the floating load they are
equal by Kirchhoff's law.

![Current transfer against frequency](transfer.png)

Small-signal I_ZP/I_X and -I_ZN/I_X from 1 kHz to 10 MHz with the load centre
returned to VMID and Y at VMID, at tt, ss_cold and ff_hot, on the same
netlists (`doc/plots/transfer_ac.sp`). The band is the 0.97 to 1.03 limit of
the transfer rows, which apply at 100 kHz (grey line). Above about 300 kHz both
ratios rise, because the output copies also carry the current that charges the
capacitance at X, which does not flow through R_X.

![THD against amplitude](thd.png)

THD of the load current at 50 kHz on the floating 4 kOhm load against
amplitude, from the model at tt (`build/model/thd.csv`). The square is the
transistor thd bench at 0.4 V peak input and tt, on the six extracted leaves
(`signoff sim`, thd bench).

![DC currents against the trim codes](codes.png)

DC load current on the floating load against the X code, and DC current out of
ZN with the load centre returned against the Z- code, with Y at VMID and the
other code at 32, at tt. The points are the transistors (the six extracted
leaves) and the line is the model, both from the model bench.
The dashed lines in the X panel are the 127 nA limit of the model agreement row.

The macro and its leaves, from `build/layout` as `make layout` writes it
(f202f42):

![giant_balance](layout_giant_balance.png)
![follower](layout_follower.png)
![x_buffer](layout_x_buffer.png)
![z_mirror](layout_z_mirror.png)
![bias](layout_bias.png)
![cm_loop](layout_cm_loop.png)
![trim_dac](layout_trim_dac.png)
