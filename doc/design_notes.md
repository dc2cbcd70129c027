# Design notes

Each entry is a failure met while designing, with its cause and fix, or an
attempt on a missed limit. Figures are schematic, from single-corner runs of
block benches with ideal neighbours unless a bench of the project is named.

## Follower and X buffer

- pfet_01v8 has |V_th| near 1.05 V, so it cannot drive X at 1.62 V. Every PMOS
  of the X loop is pfet_01v8_lvt.
- The gate_n sink, mirrored at l=8 from an l=2 chain diode, gave 13.7 uA
  against 10 uA, and the excess came out of the follower. The sink now has its
  own l=4 reference fed from the PMOS mirror that feeds the drive source.
- A w=4 floating PMOS had low gm/Id, so gate_n followed drive with a gain of
  0.28 and the crossover at VMID fell to 1.3 MHz. The floating PMOS is now w=16
  and the floating NMOS l=2, for a gain of 0.85.
- The V_bp chain sink was in triode at ss_cold (0.10 V) and the standby fell to
  18 uA. A w=24 l=4 sink in weak inversion keeps 0.15 V and 20 uA.
- At ff_hot the output-side PMOS cascode of the follower had 0.08 V across it,
  because drive idles 0.45 V below vdd, and X was 4 mV off. A lower cascode
  bias, l=2 cascodes and w=10 top-source units brought it to 1.2 mV at VMID.
- Class AB with constant-gm inputs made the crossover at the negative peak 1.85
  times that at VMID, because the floating pair drives gate_n with a gain above
  1 there. A weaker PMOS input pair (w=10) brought the spread to 1.17 to 1.29.
- A tail switch as narrow as the input pair could not take the tail at ss_cold
  with Y at 1.21 V. The switch is w=40 against the pair's w=10.
- Chain diodes at the wrong current density gave 36 uA standby. The upper
  diodes now run at the floating devices' density, for 25 uA.
- Source and sink currents into drive and gate_n differ with channel-length
  modulation (V_SD 0.45 V against 1.44 V), by 90 to 250 nA. Halving that current
  to 2.5 uA roughly halved the offset it causes.

## Z- mirrors and common-mode loop

- The steering sink, cascoded from vbn, sat at 0.18 V near triode and gave a
  14 mV midpoint offset. vbn was raised, the sink cascode widened, and the
  amplifier loads cascoded so the load units sit near the sink's drain voltage.
- Uncascoded steering source and sink lost 0.2 percent of I_ZN on 2 kOhm.
  The cascodes were put back.
- At ss_cold the common-mode amplifier's tail copy (L=1) had 0.2 V across it and
  gave 4.2 uA, for a 17 to 19 mV offset. An L=4 tail and a wider pair bring the
  offset to 2 mV.
- The feed replica is fed through resistors, so its current falls at 1.62 V and
  feed_p sits 0.11 V above VMID at ss_cold. Widening the common-gate device from
  40 to 50 um only partly fixed it. A vmid pin on z_mirror, or feed copies that
  do not care about their V_DS, would remove it.
- At ss_cold and 125 uA peak, W=40 to 100, L=0.5 cascodes let the mirror devices
  fall into triode (1.4 percent imbalance, THD -41 dB). 60/1 NMOS and 160/1 PMOS
  cascodes give 0.51 percent and -51 dB.
- Six PMOS mirror units helped ss_cold little and pulled the ff_hot pole to
  16.3 MHz. Five units were kept.

## Trim DAC and bias

- pfet_01v8 units needed V_SG near 1.05 V at 127 nA, which left the DAC's ib pin
  near 0.4 V at ss_cold. The units are pfet_01v8_lvt (V_SG near 0.6 V).
- Cascode-bias resistors of 24 and 108 um left 0.13 to 0.15 V across the unit
  sources. At 40 and 170 um they leave about 0.2 V at every corner.
- 39 reference units gave a 128.4 nA LSB. A long trimming device brings it to
  127.2 nA. At l=22 it fell outside the lvt model bins ("could not find a valid
  modelname"), so it is w=0.84 l=9.
- nfet inverters at w=0.42 l=0.15 raised "Eta0 is negative" warnings at some
  corners. They are l=0.25.
- The DAC zero (code 32) spreads with a 49 nA sigma over 20 samples, from the
  ratio of 8 PMOS copies to 16 NMOS half units. It stays well inside the trim
  range and is not a limit of its own.
- With the drawn cells extracted, ngspice took about 55 s to read each deck,
  49 s of it expanding the 531 unit devices of each of the two DACs, and a
  trim run took 150 s at tt. Each group of equal units is now one line with
  m (the unit count) and mult (which scales the kit's mismatch term as that
  of m units summed), 59 lines a DAC. The nominal trim run gives the same
  figures (61.859 nA untrimmed at tt) in 43 s.

### Fewer devices for the drawn DAC

A drawn DAC is extracted flat, one transistor a finger, so the m= lines above
no longer help. Every 1.8 V device of the kit is a subcircuit with 4200 to
5400 lines of model bins, so a deck's reading time follows its transistor
count, while resistors and MIM capacitors cost little. Measured with own
operating-point decks of the whole macro at tt, flattened by hand, on the
tree before ca4ed3e (follower, x_buffer and z_mirror extracted, the other
leaves as schematics):

| DAC netlist | Devices a DAC | Deck read and op |
|---|---|---|
| m= lines (as simulated until now) | 59 lines | 9.2 s |
| old DAC flattened, unit by unit | 531 | 55.1 s |
| new DAC flattened as drawn, dummies included | 168 | 12.3 s (10.6 s without DACs) |

At about 125 whole-macro decks a CI run, the old DAC drawn would have added
about 95 core-minutes, so it was redesigned before drawing:

- Every bit keeps its equal w=2 l=8 lvt units (63 a DAC, 127 nA each, and 8
  more for the sink reference), but the units of a bit share one cascode of
  the bit's total width at l=8, and one switch pair. The per-unit cascodes of
  w=0.5 l=2 were narrow enough to shift each unit's current by its own
  narrow-width effect, which gave steps of 98 to 152 nA. Cascodes at l=8 keep
  every unit within about 1 percent of 127 nA (own step decks of the DAC alone).
- The dump switch is driven by its trim pin directly, and only the x switch
  has an inverter, 12 driver devices a DAC in place of 24.
- The reference is four wide fingers (w=23 l=8) with one w=78 l=8 cascode in
  place of 39 units and a trimming device, because it sets only the step's
  scale. The sink is four fingers of w=15.75 l=8 (31.5 units) with four l=1
  cascodes.
- With the schematic DACs, dac_rout gives at least 32.0 MOhm (ff_hot) against
  about 25 before, and the LSB is 128.0, 124.2 and 129.9 nA at tt, ss_cold
  and ff_hot, with i_zero 64 nA (the dac_rout bench on the schematic DAC, on
  the tree committed as ca4ed3e). `signoff sim` of the trim and model benches
  at tt on that tree, with follower, x_buffer and z_mirror extracted and the
  other leaves as schematics, met every row, with a
  trimmed DC of at most 127.4 nA over 20 samples, an X LSB of 125.5 nA and a
  model agreement of 0.03 nA; the printed trimmed drift was 249 to 428 nA.

## Benches

- ngspice keeps each meas in the plot of its own analysis, so figures taken
  across several runs read empty in a later plot. The benches name the plot
  (ac2.ugf_mid, tran1.trimmed).
- In ngspice's control language a parameter named c reads as the speed of
  light, and a > in a let line is an output redirect. The measure functions
  use whole names and gt.
- ngspice's fft pads to a power of two. The THD bench keeps exactly two periods
  in 512 points, so the harmonics fall on bins.
- A d_cosim instance posts an output only when it changes, so in a second
  transient of the same session its unchanged outputs read 0. The trim bench
  puts the complement of the found code on code_in for the first microsecond of
  each drift run, and checks the code at the DAC pins (trim_code_written_back).
- meas does not work on a noise analysis. The noise bench runs a one-point
  .noise at 10 kHz and reads onoise_spectrum.

## Copy ratio on a low-impedance load (randles_zp_compliance)

The first cut missed randles_zp_compliance at ss_cold with I_ZP/I_X = 1.0324
(signoff sim, randles bench), and gave 1.022 to 1.032 at the three corners.
The Z+ and feed copies shared gates with the output pair, but X swings
VMID +/- 0.4 V while ZP hardly moves on a Randles load, so channel-length
modulation made every copy deliver 2 to 6 percent more at the peaks.

- Attempt 1: a cascode on every copy (Z+ and feed, both polarities), with a
  gate generator that follows X. An NMOS follower from X and a matching diode
  repeat X without loading it, and a diode-connected PMOS below gives X less
  one cascode drop (the NMOS side is the mirror image), 2.5 uA a branch. With
  80 and 40 um cascodes every sign-off corner passed (randles 1.001 to 1.005),
  but a scratch run at ff, 85 C, 1.62 V with 125 uA peaks put the PMOS copies
  5 percent low. At 0.2 V across, the L=0.5 cascode needs more V_SG than its
  replica diode, so the copy drain sat 60 mV above X.
- Attempt 2: the cascodes widened to 120 and 60 um, so the replica matches
  the cascode current density near 150 uA. randles ratios are 1.004 to 1.007,
  transfer ratios 0.992 to 0.998, THD improves by 4 to 9 dB and the
  common-mode margin by up to 6 degrees at ff_hot (signoff sim, one bench a
  corner). Quiescent power rises from 0.460 to 0.486 mW at tt.
- A fixed copy ratio was not tried, because the error is zero at standby and
  grows with the swing, so sizing would only shift it.

At ss_cold the generators run into the rail at mid-scale on the side that
carries only standby current, which is harmless there but leaves no headroom.

## Gaps measured by the first whole run

These figures come from `signoff run` in `.ci/run` on a clean clone of
28ee6ba, on the schematic netlists.

- The untrimmed DC load current reaches 2.26 uA (tt, sample 1 of 20) against
  the plan's 1.1 uA at 3 sigma, so the follower's offset is larger than
  budgeted. The trim still ends within 127 nA of zero, because the DAC spans
  4 uA.
- With the load centre returned, the ZN pin keeps up to 1.55 uA of DC current
  after trim (ss_cold), because the trim at X nulls I_ZP alone. This is the
  returned_zn_dc row, open until a Z- trim exists.
- Output current noise is 30 to 34 pA/rtHz against the 20 pA/rtHz stretch
  goal.

## Closing corners and mismatch on the schematic

Figures in this section come from `signoff sim` runs of one bench at one
corner on the schematic netlists, named with each figure.

### Output noise (output_noise, stretch)

The first whole run gave 30.1 pA/rtHz at tt and 33.9 at ss_cold against 20. A
per-device print of the noise bench (`print all` after `setplot noise1`) put
18.6 pA/rtHz of the 29 on each device of the follower's nfet_01v8 mirror
(xma, xmb at w=8 l=2), mostly flicker noise, against 4.1 and 3.0 for the input
pairs and 2.3 for each top source.

- Attempt 1: the mirror at w=12 l=6, the top sources, tail and bias units at
  w=20 l=2, and the cascodes at w=40 l=2. The noise bench gave 16.7 pA/rtHz at
  tt and 16.3 at ss_cold, but the mirror node's larger capacitance cost 6 to 7
  degrees of X loop margin (tt 49.7, ff_hot 50.4, stability bench).
- A w=8 l=4 mirror won back 3 degrees but read 20.7 pA/rtHz, and w=6 l=6 read
  17.9 at tt. The w=12 l=6 mirror was kept, and the margin was found elsewhere
  (below). With the final X buffer the noise bench reads 17.7 pA/rtHz at tt
  and 17.1 at ss_cold.

The whole run on the drawn cells (`.ci/run` on a clean clone of 731b7f7) reads
18.4 pA/rtHz at tt, 17.8 at ss_cold and 20.8 at ff_hot, where R_X is at its
low corner and the same input noise makes more current. The stretch row stays
open at ff_hot.

### X loop margin (x_loop_pm)

With the quieter follower the margin fell to 49.7 degrees at tt and 50.4 at
ff_hot. Extraction adds capacitance on drive and X, so the schematic target
was 60 degrees at every corner, without a larger Miller capacitor, which would
lose x_loop_gain_50k at ss_cold. Each row below is the stability bench at the
corner named.

| Change | tt | ff_hot | ss_cold |
|---|---|---|---|
| 4 kOhm in series with the Miller capacitor | 60.0 | 57.7 | |
| and the follower mirror at w=8 l=4 | 62.8 | 60.1 | |
| 4 kOhm, output standby 25 to 37.5 uA | 62.7 | 59.3 | |
| 5 kOhm, standby 37.5 uA | 65.1 | 61.0 | 73.9 |
| 6 kOhm, standby 37.5 uA (kept) | 67.3 | 62.7 | 76.7 |

The series resistor puts a left-half-plane zero under the second pole, and the
higher standby current lifts that pole, whose frequency is the output pair's
g_m over the load on X. The kept design crosses over at 2.24 MHz at ss_cold,
with 43.9 dB of loop gain at 50 kHz and a unity-gain spread of 1.38 there.
The standby current raises quiescent power from 0.511 to 0.622 mW at tt
(quiescent bench), and it lowers drive at ff_hot, so the follower's output
branch keeps 0.26 V on its top sources and 0.24 V on its cascodes against
0.17 V and 0.13 V of saturation voltage (operating point at ff_hot). In place
the follower had 41.0 dB of gain at ff_hot because drive idled 0.45 V below
vdd; it now idles 0.50 V below. Alone, the follower reads 68.8 dB at tt
(follower_gain bench, schematic).

### Balance under mismatch (balance_mismatch)

The first circuit gave 1.05 percent worst at ff_hot. A study at ff_hot, with
mult=1e6 (which scales only the mismatch term of the kit's models) on every
group but one, gave in-phase contributions of 0.285 percent rms from the
X buffer's nmos output and copy units, 0.142 from the Z- mirror's pmos,
0.127 from its nmos and 0.086 from the X buffer's pmos units. Quadrature
contributions were near zero.

- Attempt 1: the X buffer's nmos units from w=3 l=2 to w=6 l=4 (and the lower
  chain diode with them, to keep the current densities tied), and the
  common-mode pole capacitor split between zn (z_mirror) and zp (cm_loop), so
  both outputs lag alike on a returned load. ff_hot gave 0.88 percent worst
  and tt 0.91 (transfer bench, 10 samples), but ss_cold gave 1.11 percent,
  2 of 10 samples over, with a sigma of 0.82 percent on -I_ZN/I_X against
  0.35 percent on I_ZP/I_X.
- Attempt 2: the Z- mirror's nmos units from w=10 l=2 to w=20 l=4 gave 1.02
  percent worst at ss_cold, 1 of 10 over (kept).
- Attempt 3: the pmos units as well, to w=40 l=4, gave 1.06 percent. The
  larger gate lags I_ZN and the quadrature error grew from 0.19 to 0.58
  percent of I_ZP. The pmos units alone gave 1.11 percent.

The whole run on the drawn cells (`.ci/run` on a clean clone of 731b7f7)
gives 0.79 percent worst at tt, 0.91 at ff_hot and 1.34 at ss_cold, where 1
sample of 10 is over.

At ss_cold, removing the mismatch of one group at a time from the kept design
(10 samples each) lowered the sigma of -I_ZN/I_X from 0.62 percent by about the
same amount for each of the four groups (X buffer pmos, X buffer nmos, Z-
mirror nmos, Z- mirror pmos), so no single group is left to enlarge. A larger
gate area on the X buffer units loads drive and gate_n inside the X loop.

The Miller capacitor's redraw as four plates changed the order of the devices
in the extracted x_buffer, and with it every mismatch draw. On the new draw the
whole run (`.ci/run` on a clean clone of 1ccc153) gives 0.546 percent worst at
tt, 0.735 at ff_hot and 0.9998 at ss_cold, so the row is met, but by
0.0002 percent. No device that sets the matching changed. The ss_cold samples
have a mean of 0.53 percent and a sigma of 0.23 percent, so about 2 percent of
parts are expected over 1 percent there, and another draw can miss the row
again, as the earlier one did with 1.34 percent.

### Balance margin

The nominal balance was split into its part in phase with I_ZP and its part in
quadrature, from the sine and cosine integrals that the transfer bench prints.
Each row below is the transfer bench at tt, ss_cold and ff_hot, nominal, with the
x_buffer schematic and the drawn follower, at the commit named. The z_mirror is
drawn up to 9418a42 and simulated from its schematic at 24cbe3a.

| Commit | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 93fb496 | none | 0.391 (-0.217, +0.326) | 0.356 (+0.136, +0.329) | 0.571 (-0.447, +0.356) |
| c801a62 | gate resistors | 0.220 (-0.219, -0.022) | 0.138 (+0.135, -0.032) | 0.450 (-0.448, +0.039) |
| 9418a42 | and cascode gate clamps | 0.037 (+0.035, +0.012) | 0.251 (+0.249, -0.025) | 0.270 (-0.261, +0.072) |
| 24cbe3a | and vbp lowered in z_mirror | 0.037 (-0.030, -0.021) | 0.075 (+0.056, -0.051) | 0.113 (-0.103, +0.045) |

Figures are the balance in percent, with the in-phase and quadrature parts in
parentheses.

- Attempt 1: a res_high_po of w=1.41 l=34 (8.1 kOhm at tt) between `drive`
  and the pmos Z+ copies' gates, and another between `gate_n` and the nmos Z+
  copies' gates. The quadrature part fell below 0.05 percent at every corner.
- Attempt 2: with ammeters on each copy group, the Z+ copies gave 0.14 to 0.34
  percent less than the feed copies. Most of it flowed in the copy group that
  was not conducting the signal. Its cascode gate ran to the rail there, so the
  Z+ copy drains followed zp while the feed copy drains sat at the feed pins.
  A small clamp on each cascode gate, referred to its feed pin, brought the
  difference to 0.01 to 0.13 percent. The remaining in-phase part then came
  from the Z- mirrors, whose pmos mirror ran 0.54 percent low at ss_cold.
- Attempt 3: that mirror had 0.21 V across at the ss_cold peak. The vbp diode
  in z_mirror at l=8 instead of 4 lowers its cascode bias and brings every
  corner within the nominal aim.

With 24 mismatch samples (`--seed 7`) at 24cbe3a, the aims on the random term
are missed, because the in-phase sigma is 0.28 to 0.54 percent. The
quadrature sigma is 0.01 percent.

| Corner | Mean | Sigma | Worst | Mean + 3 sigma | Sigma in phase |
|---|---|---|---|---|---|
| tt | 0.297 | 0.228 | 0.793 | 0.982 | 0.368 |
| ss_cold | 0.438 | 0.309 | 1.036 | 1.364 | 0.541 |
| ff_hot | 0.250 | 0.194 | 0.707 | 0.833 | 0.281 |

Note that each added device shifts the mismatch draw of every device after it.
The starting design on the same configuration gave an in-phase sigma of 0.30
percent at ss_cold, and 0.49 after attempt 2, but on other draws, so 24 samples
cannot tell whether the clamps add random error.

On the same runs the clamps cost about 5 degrees of common-mode margin (cm_pm_deg
from 61.0 to 55.9 at tt, stability bench), and the gate resistors raise the
output noise from 18.3 to 19.2 pA/rtHz at tt (noise bench).

#### Random term

The figures below are from the transfer bench on schematics of every cell
(`signoff sim` on a copy of signoff/giant_balance.toml without its `[[cell]]`
blocks, 24 samples, `--seed 7`), so they differ from the table above, which
had the drawn follower. The kit's mismatch is a threshold shift of 10.9 mV um
for pfet_01v8_lvt and 5.5 mV um for nfet_01v8_lvt, over the square root of the
gate area. Resizing a device keeps its draw, so two runs with the same device
order compare the same samples.

To find the groups that set the in-phase sigma at ss_cold, mismatch was left on
one group at a time (mult=1e6 on every other transistor). Removing it from one
group at a time also put the pmos groups first, but it raised the sigma to
0.542 with the Z- nmos mirror removed, so on 24 samples only the first method
gives shares that add up (0.52 percent in quadrature sum against 0.494).

| Group with mismatch | In-phase sigma (%) |
|---|---|
| all (reference) | 0.494 |
| X buffer pmos feed copy (xpf) | 0.287 |
| Z- mirror pmos units (xp5, xp6) | 0.283 |
| X buffer pmos Z+ copy (xpz) | 0.226 |
| Z- mirror nmos units (xn1, xn2) | 0.179 |
| X buffer nmos Z+ copy (xnz) | 0.107 |
| X buffer nmos feed copy (xnf) | 0.102 |
| X buffer pmos or nmos output (xpo, xno) | 0.026 |
| none | 0.026 |

The output units do not count, because the Z+ and feed copies share their
gates. The X buffer cascodes, its bias and the other blocks each changed the
sigma by less than 0.005 when removed.

| Run | Corner | Nominal (in phase, quadrature) | Mean | Sigma | Worst | Mean + 3 sigma | Sigma in phase | Sigma quadrature |
|---|---|---|---|---|---|---|---|---|
| 130dd2a | tt | 0.037 (-0.030, -0.021) | 0.265 | 0.199 | 0.600 | 0.861 | 0.332 | 0.011 |
| 130dd2a | ss_cold | 0.076 (+0.068, -0.034) | 0.396 | 0.288 | 0.996 | 1.262 | 0.494 | 0.012 |
| 130dd2a | ff_hot | 0.113 (-0.104, +0.045) | 0.243 | 0.157 | 0.577 | 0.714 | 0.266 | 0.010 |
| 679e01b | tt | 0.098 (-0.052, -0.082) | 0.243 | 0.146 | 0.532 | 0.681 | 0.274 | 0.019 |
| 679e01b | ss_cold | 0.145 (+0.034, -0.141) | 0.385 | 0.220 | 0.911 | 1.046 | 0.422 | 0.023 |
| 679e01b | ff_hot | 0.194 (-0.139, +0.135) | 0.253 | 0.114 | 0.506 | 0.595 | 0.216 | 0.016 |
| 77b30c6 | tt | 0.049 (-0.039, -0.029) | 0.228 | 0.145 | 0.479 | 0.663 | 0.271 | 0.011 |
| 77b30c6 | ss_cold | 0.119 (+0.050, -0.108) | 0.371 | 0.208 | 0.765 | 0.996 | 0.415 | 0.013 |
| 77b30c6 | ff_hot | 0.163 (-0.123, +0.106) | 0.236 | 0.115 | 0.472 | 0.582 | 0.214 | 0.010 |

Figures are the balance in percent of I_ZP.

- Attempt 1 (679e01b): four times the gate area on both Z- mirrors at the same
  W/L (pmos units w=40 l=4, nmos units w=40 l=8), and both Z+ gate resistors
  lengthened from l=34 to l=124 to match the longer mirror lag. The in-phase
  sigma fell by 15 to 19 percent at the three corners. The lag spread between
  ss_cold and ff_hot grew with the lag, so the quadrature could only be
  centred at -0.14 and +0.14 percent, and z_mirror_error rose to 1.41, 1.18
  and 1.65 percent (tt, ss_cold, ff_hot). Not kept.
- Attempt 2 (77b30c6, kept): the z_mirror_gain bench showed that the pmos
  mirror buys more sigma for its lag than the nmos mirror, so only the pmos
  units grew, to w=36 l=3.6 (3.2 times the area), and only xrg_n was
  lengthened, to l=91. The in-phase sigma is within 2 percent of attempt 1,
  and z_mirror_error is 0.73, 0.61 and 0.88 percent.
- Twice the area on every pmos unit of the X buffer (w=11.3 l=2.83, all 30
  units) was tried on the stability bench alone. It lowered x_pm_deg at ff_hot
  from 63.5 to 59.0 degrees and x_gain_50k at ss_cold from 37.1 to 34.0, so it
  was not taken further. The copies have no headroom for a lower g_m/I or for
  source degeneration, because they run 0.36 V across at 0.96 V of V_SG at the
  ss_cold peak (a transient of the transfer deck at 130dd2a).

The aim of at most 0.2 percent of sigma on each part is missed at every
corner, with an in-phase sigma of 0.27, 0.415 and 0.21 percent at tt, ss_cold
and ff_hot. The aim of at most 0.85 percent of mean + 3 sigma is met at tt and
ff_hot and missed at ss_cold (0.996). The X buffer's pmos copies now set most of it, and they sit inside
the X loop. The other rows on the same schematics, before and after:

| Row | Corner | 130dd2a | 77b30c6 |
|---|---|---|---|
| x_pm_deg | tt, ss_cold, ff_hot | 68.3, 77.1, 63.5 | 68.7, 77.3, 64.0 |
| x_gain_50k | tt, ss_cold, ff_hot | 49.9, 37.1, 49.2 | 49.9, 37.1, 49.1 |
| x_ugf_spread | tt, ss_cold, ff_hot | 1.20, 1.40, 1.28 | 1.20, 1.37, 1.29 |
| cm_pm_deg | tt, ss_cold, ff_hot | 53.6, 57.9, 53.5 | 53.6, 58.0, 53.4 |
| thd (dB) | tt, ss_cold, ff_hot | -52.2, -59.9, -54.0 | -49.3, -54.5, -50.9 |
| noise (pA/rtHz) | tt, ss_cold, ff_hot | 18.6, 17.3, 20.9 | 19.3, 17.9, 21.5 |
| z_mirror_error (%) | tt, ss_cold, ff_hot | 0.42, 0.38, 0.50 | 0.73, 0.61, 0.88 |
| x_buffer_copy | tt, ss_cold, ff_hot | 1.006, 1.005, 1.005 | 1.006, 1.006, 1.005 |
| function (uA) | ss_cold | 90.2 | 90.2 |
| quiescent (mW) | tt | 0.617 | 0.617 |

Note that x_gain_50k at ss_cold read below its limit of 40 on these
schematics before this work, and also with the drawn follower (37.4). The
cause was the ibias pin switch, which starved the bias source at ss_cold (see
Power-down, failures met), and it was mended at 2ef3bab after these runs. The
ss_cold figures of this table were therefore taken with 8.4 uA of bias in
place of 10 uA, and the whole run and `make balance-yield` give the figures
of the mended circuit. The
THD falls by 3 to 5 dB because the two Z+ copy groups now lag by different
amounts. The longer xrg_n adds about 0.7 pA/rtHz of output noise.

#### Lag retuned on the drawn cells

With the bias source mended and the three cells redrawn, the transfer bench on
the drawn cells (nominal, `signoff sim ... transfer --samples 0` at each
corner) found the quadrature part at -0.10, -0.22 and +0.06 percent at tt,
ss_cold and ff_hot with xrg_n at l=91, so the lag had been tuned on a starved
bias. The two resistors move it differently:

| xrg_p, xrg_n (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 34, 91 | 0.114 (-0.053, -0.101) | 0.222 (+0.053, -0.216) | 0.183 (-0.173, +0.059) |
| 34, 75 | 0.052 (-0.049, -0.017) | 0.138 (+0.056, -0.126) | 0.218 (-0.170, +0.136) |
| 34, 60 | 0.078 (-0.047, +0.062) | 0.072 (+0.058, -0.042) | 0.267 (-0.168, +0.208) |
| 28, 81 | 0.170 (-0.055, +0.161) | 0.078 (+0.052, +0.059) | 0.342 (-0.176, +0.293) |

Figures are the balance in percent, with the in-phase and quadrature parts in
parentheses. Each micrometre of xrg_n moves the quadrature part by about 0.005
percent alike at every corner, and each micrometre of xrg_p by about 0.035
percent, slightly more at ss_cold. The spread of about 0.26 percent between
ss_cold and ff_hot therefore stays, and l=75 for xrg_n centres it (kept, at
81d2a7b). The in-phase part at ff_hot (-0.17) is the closest to its aim of 0.2.

#### Balance yield

`make balance-yield` at 81d2a7b (Balance yield document) ran 100 samples at each
corner with seed 2027 on the drawn cells:

| Corner | Mean + 3 sigma (%) | Worst (%) | Over 1 % | Sigma in phase (%) | Sigma quadrature (%) |
|---|---|---|---|---|---|
| tt | 0.659 | 0.813 | 0 of 100 | 0.244 | 0.009 |
| ss_cold | 0.932 | 1.068 | 1 of 100 | 0.352 | 0.009 |
| ff_hot | 0.645 | 0.761 | 0 of 100 | 0.192 | 0.008 |

The aim of at most 0.85 percent of mean + 3 sigma is met at tt and ff_hot and
missed at ss_cold. The aim of at most 0.2 percent of sigma on each part is met
at ff_hot and missed at tt and ss_cold by the in-phase part, which the X
buffer's pmos copies now set. Those copies sit inside the X loop and have no
headroom at ss_cold for a lower g_m/I or degeneration (attempts above), so the
aim stays open in the pending list with these figures.

#### Drift and the cascode clamps

The whole run at e16c193 printed 158 to 527 nA of trimmed drift over -40 C to
85 C and 1.62 V to 1.98 V, against 9.1 to 182 nA at 232a492. An operating-point
study on the schematics at tt (quiescent deck, Y at VMID, floating load, no
mismatch) traced it to the cascode-gate clamps xcl_p and xcl_n:

| Circuit | 27 C | -40 C | 85 C | 1.62 V | 1.98 V |
|---|---|---|---|---|---|
| as built | 133 | -185 | 319 | 115 | 151 |
| without the clamps | 30 | -7 | 57 | 17 | 47 |
| clamps as regular-Vt w=4 l=0.5 | -17 | -166 | 45 | -36 | 5 |
| clamps as regular-Vt w=1 l=0.5 | 12 | -93 | 54 | -4 | 32 |
| clamps as regular-Vt w=1 l=2 | 16 | -73 | 54 | 0 | 35 |

Figures are the DC load current in nA. Near standby the clamps already
conduct, so the copies' cascode gates follow feed_p and feed_n and the copies'
V_DS moves against that of the output devices with temperature. The 37.5 uA
standby then turns a V_DS error of a few tens of millivolts into hundreds of
nanoamperes. A regular-Vt clamp engages later but still conducts at -40 C,
and the one at w=1 l=2 did not fit the drawn wiring (LVS found vdd shorted to
zp). The clamps stay, because they carry the in-phase part of the nominal
balance, and the drift is printed, not held. A clamp that stays off at
standby at every temperature is left open in the pending list.

### Trim settling and the search clock

A 16 LSB step of the X code (32 to 48, the largest step of a search) on the
floating load at ss_cold settles within 10 nA of its final DC load current in
0.25 us, and a 16 LSB step of the Z- code on the returned load settles the ZN
pin current within 10 nA in 0.065 us (a transient outside CI with the codes on
voltage sources). The SAR is clocked at 0.5 us, twice the slower settling.
Each DC reading opens 0.8 us after its code or load step and closes at 1 us,
and 1.8 us after a supply step. A trim bench run on the drawn cells takes
about 45 s at tt on one core, against about 250 s before.

### Trim range

The first whole run found an untrimmed DC load current of 2.26 uA against the
plan's 1.1 uA at 3 sigma. An operating-point study at tt (10 samples, mismatch
left on one group at a time) gave these sigmas of the DC load current on a
floating 4 kOhm load:

| Group with mismatch | Sigma (nA) | Sigma of X - VMID (mV) |
|---|---|---|
| all | 634 | 1.71 |
| follower input pairs | 410 | 1.65 |
| follower top sources and tail | 275 | 1.11 |
| follower nmos mirror | 109 | 0.44 |
| follower cascodes | 19 | 0.08 |
| X buffer | 570 | 0.37 |
| Z- mirror | 12 | 0.002 |

The plan counted only the follower's offset over R_X. The X buffer adds a term
of its own: the loop holds X, but the Z+ copy's pmos and nmos groups each carry
the standby current, and their mismatch flows into the load with X at VMID.
With the standby raised to 37.5 uA that term is as large as the follower's.
The trim yield record (`make trim-yield`, 200 samples at tt) gives a sigma
of 495 nA and a worst of 2.33 uA, and its X searches end between codes 15 and
50, well inside the DAC's +/-4 uA.

## Planted faults

- Once z_mirror is drawn, the benches simulate its extracted layout, so the
  earlier fault in its schematic (a copy unit on the reference side) no
  longer reached them. The same slip is now planted in the layout script and
  caught by z_mirror_error (19.96 percent at tt against 1 percent).
- The common-mode amplifier with swapped inputs still passed zn_transfer
  (0.997 at tt), because the returned load holds both outputs and the
  common-mode loop has nothing to do at 100 kHz. The fault is aimed at the
  start-up row, where the load midpoint never settles. The start-up bench
  first voided such a run, because its crossing search found nothing. It now
  searches only when the error ends below 1, and reads 999 us otherwise.

## Drawn cells

The three cells were drawn after the schematics above were frozen. Each passes
DRC and LVS in its own configuration, and the extracted netlists (capacitance
only) replace the schematics and their estimated wire loads in every bench.

| Cell | Area (um2) | Wiring (fF) | Loop nodes (fF) |
|---|---|---|---|
| follower | 5980 | 573 | drive 15, mirror 48 |
| x_buffer | 16033 | 1537 | drive 94, gate_n 67, x 324 |
| z_mirror | 6859 | 682 | na 72, pb 90 |

Areas and wiring totals are the figures of each cell's configuration, and the
loop-node figures are summed from its extracted netlist, both from `.ci/run`
on a clean clone of 9245a81. 191 fF of the wiring on x is the Miller
capacitor's fringe to its bottom plate, which sits in series with the zero
resistor. On the extracted cells the stability bench gives 66.5 degrees at tt,
61.7 at ff_hot and 76.1 at ss_cold (`.ci/run` at 731b7f7), against 67.3, 62.7
and 76.7 on the schematics, with the crossover at 2.27 MHz at ss_cold.

- The pmos mirror of the Z- mirror has 5 units a side, for which no
  mirror-symmetric order exists in one row. Each unit is split into two
  2-finger halves, placed in two rows of ten between dummy fingers, (A B B A A
  B B A A B) below and the same order end for end above, which gives A and B
  one centroid.
- The nmos output array of the X buffer has 5 units a group in three rows
  (A B C A C, B C A B B, C A B C A), which gives the three groups one centroid
  but leaves each row asymmetric.
- Mismatch samples are drawn device by device, and an extracted netlist
  orders and counts its devices (dummies among them) differently, so it draws
  other samples. The 10-sample balance figure at tt moved from 0.81 to 1.09
  percent worst when the drawn follower replaced its schematic, with sigmas of
  0.16 and 0.24 percent (transfer bench at tt). A single 10-sample run does
  not resolve a change smaller than that.

### Power-down switches

The follower and the Z- mirror now carry the power-down switches of their
schematics inside their old outlines, 108.25 x 55.05 um and 138.0 x 49.7 um.
Every pull switch is placed beside the node it pulls, and no matched array,
dummy or common-centroid order was moved. In the follower, xoff_divider sits
above the tap ring of the switch_ref string and opens it between the last
segment and vss. In the Z- mirror, xon_top sits in a new well spur above the
replica string and xon_bottom below it. Both cells take enable and enable_n
on metal2 lines across the whole cell, labelled at the left edge.

| Cell | enable | enable_n |
|---|---|---|
| follower | y = 40.9 um, through the free top of the cascode row | y = 8.85 um, over a substrate tap strip |
| z_mirror | y = 52.35 um, over the well tap between the pmos mirror rows | y = 27.1 um, between the vss and vdd rails |

Three failures were met on the Z- mirror:

- xon_top was first drawn as one nf 2 device. At l=0.15 the generator puts
  the gate contact of the second finger on the far side of the diffusion even
  with topc 0, and the source strips run up to vdd touched it, so LVS found
  enable_n shorted to vdd. It is now two nf 1 halves of w=3, which LVS merges.
- The well spur had no n-tap within 15 um of its pdiff (Magic's LU.3). A tap
  now runs under the vdd rail along the spur.
- The via2 at the top of the cm_gate column had 0.02 um of metal2 past it in
  either direction (via2.4a). The metal2 now runs 0.2 um past it.

The cells then pass DRC and LVS, and the planted mirror fault is still caught
(19.7 to 20.2 percent). The extracted figures below are from
`signoff run` on each cell's configuration at a2984d9.

| Cell | Row | tt | ss_cold | ff_hot | Wiring (fF) |
|---|---|---|---|---|---|
| follower | follower_gain (dB) | 70.8 | 70.2 | 56.9 | 610 |
| z_mirror | z_mirror_error (%) | 0.46 | 0.53 | 0.53 | 750 |

### Z- pmos mirror at w=36 l=3.6

The pmos mirror units grew from w=20 l=2 to w=36 l=3.6 (77b30c6). One row of
2-finger halves at w=9 would be about 164 um long, so the halves sit in two
rows of 85.9 um, centred over the cascodes xp7 and xp8. Each row has its own
pb gate bar, on the side away from the other row, and a metal3 column at the
cell centre joins the two bars. An n-tap between the rows takes vdd to the
sources of both. ps1 and ps2 rise from the cascode sources through both rows on
metal3 columns 20 um either side of the centre. The cell grew from 138.0 x 49.7
um to 138.0 x 64.3 um (8873 um2).

The rows are 10.6 um shorter than the old one, so the xncg drains, the first
drain of xp7 and the drain of xoff_pb no longer lie under the pb bar, and the
gate ties of the end dummies to vdd stand in their way. The xncg drains and the
first drain of xp7 now join on metal2 at y = 40.0 um, and xoff_pb reaches the
end of the bar on metal2. No DRC or LVS failure was met.

| z_mirror_error (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic | 0.73 | 0.61 | 0.88 |
| extracted | 0.75 | 0.62 | 0.90 |

On the extracted cell the wiring is 163 fF on pb, 72 fF on na and 76 fF on zn,
987 fF in all. The planted mirror fault is still caught (19.86 to 19.96
percent). The extracted figures are from `signoff run signoff/z_mirror.toml`
at 2f1fc6f.

### Miller capacitor array

The Miller capacitor was first drawn as one 47 um plate, which passes DRC and
LVS but lies outside the 30 um side that the PDK's device generator checks. It
is now a 2 x 2 array of 23.4 um plates (4.45 pF, the same as the single plate
to within 0.1 percent), with the two columns joined by a metal3 strap between
the bottom plates and a metal4 bar above the array. The cell grew to
158.9 x 102.8 um. On the extracted cells the stability bench then gave 61.6
degrees at ff_hot and 76.2 at ss_cold, with 43.6 of loop gain at 50 kHz at
ss_cold (`signoff sim ... stability` at each corner at 02560e5), against 61.7, 76.2 and 43.8 before.

### X buffer switches, lag resistors and clamps

The X buffer now carries the power-down switches, the Z+ copy gate resistors
and the cascode gate clamps of its schematic, and grew to 163.7 x 103.8 um.
No matched array, dummy or common-centroid order was moved.

- The switches are nf 1 devices in the band between the nmos and pmos halves,
  each under the metal3 column of the node it pulls. The pmos switches hang
  from the P2 tap strip in a spur of the vdd well, and the nmos ones stand on
  the N1 tap strip. xoff_drive is two halves of w=1. enable (y = 49.97 um) and
  enable_n (y = 41.505 um) run on metal2 through the gate contacts and are
  labelled at the left edge.
- The Z+ copy units keep their places. Their runs of each gate contact line
  are cut from the others and reach drive_zp over P1, or gate_n_zp in the gap
  below their row, through metal1 stubs. The three nmos rows used to share
  their gate contacts, which made every column of fingers one gate, so each
  row now has its own contact line below it and the rows are 0.8 um apart
  instead of 0.55 um.
- xrg_p is a straight res_high_po cell right of the columns, and xrg_n is a
  two-finger snake between it and the Miller resistor. The bottom heads of both
  are held at the lowest gate_n_zp line. gate_n_zp enters the left head of the
  snake, and gate_n the right one from below the drive line. A change of
  `lag_length_p` or `lag_length_n` at the top of layout/x_buffer.tcl moves only
  the top head of xrg_p or the bend of xrg_n. `clamp_width` and
  `clamp_length` are set beside them.
- xcl_n sits in a well of its own right of the nmos copy cascodes, with its
  gate under the feed_n line. xcl_p sits right of the columns under the vdd
  rail and takes its gate from the feed_p column.

One DRC failure was met. The drive_zp riser at xrg_p and the vdd riser at the
well tap of xcl_n ended on metal2 at the centre of a via1, which left less
metal2 past the via than m2.5 allows. Both now end in a 0.4 x 0.32 um pad.

The figures below are from `signoff run signoff/x_buffer.toml` at fcbb760,
and the node capacitances are summed from its extracted netlist, coupling
included. The coupling of each lagged node to its source (10 fF for drive_zp,
29 fF for gate_n_zp) adds no lag to first order.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| x_buffer_copy | 1.0068 | 1.0061 | 1.0056 |

| Capacitance (fF) | drive | gate_n | drive_zp | gate_n_zp | x | All wiring |
|---|---|---|---|---|---|---|
| x_buffer at fcbb760 | 89 | 101 | 45 | 65 | 340 | 1688 |

#### Longer nmos lag resistor

xrg_n grew from l=34 to l=91 while xrg_p stayed at l=34. Drawn straight with
its bottom head at the gate_n_zp lines, xrg_n would reach about 18 um above the
vdd rail. It is drawn instead as the generator's two-finger snake, which Magic
extracts as one device, so LVS compares it with the schematic directly. A split
into series segments would also pass LVS, but the kit's model would then add a
head resistance for each segment. Magic counts the bend as 0.27 um of length,
so each finger is drawn (91 - 0.27) / 2 um long. The snake takes one more
finger pitch (1.89 um), so the Miller resistor and capacitor moved right and
the cell grew to 165.6 x 103.8 um (17188 um2).

One failure was met. With the fingers at exactly 45.365 um, xrg_n extracted at
l=91.235 instead of 91.0, because the generator draws a length finer than 0.01
um off grid. The finger length is now rounded to 0.01 um, and xrg_n extracts at
l=91.01.

The figures below are from `signoff run signoff/x_buffer.toml` at 39a4ba8.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| x_buffer_copy | 1.0068 | 1.0062 | 1.0056 |

| Capacitance (fF) | drive | gate_n | drive_zp | gate_n_zp | x | All wiring |
|---|---|---|---|---|---|---|
| x_buffer at 39a4ba8 | 89 | 98 | 45 | 65 | 340 | 1686 |

The coupling of each lagged node to its source is about as before (10 fF for
drive_zp, 30 fF for gate_n_zp).

## The whole macro drawn

bias, cm_loop and trim_dac were drawn by one script each, as the first three
cells were, and `layout/giant_balance.tcl` assembles the seven leaves and R_X
into the macro. Each new leaf signs off alone in its own configuration, and
the macro signs off in `signoff/macro.toml` with its LEF.

| Cell | Size (um) | Area (um2) | Transistors extracted |
|---|---|---|---|
| bias | 118.5 x 45.4 | 5380 | 110, 24 of them shorted dummies |
| cm_loop | 89.6 x 46.0 | 4122 | 47, 6 of them shorted dummies |
| trim_dac | 120.3 x 101.0 | 12143 | 123 |
| giant_balance | 364.0 x 396.0 | 144144 | 1032, 102 of them shorted dummies |

Sizes are those that `make layout` prints, and areas and counts come from the
configurations and the extracted netlists of `.ci/run` at f202f42.

### Bias

The 20 source units of 2.5 uA sit in four rows of five, F X R X F, Z C R D E,
E D R C Z and F X R X F, where R is the reference and the other letters are
the six outputs. Every output and the reference share the array's centre.
Each row ends in a dummy finger at both ends, with a dummy cascode beside
each. The output error is at most 0.47 percent (ff_hot) against the limit
of 3 (extracted bias alone, `.ci/run` at f202f42).

### Common-mode loop

The two sense resistors are 16 segments of l=32 um, eight a side, in the
order A B B A B A A B A B B A B A A B with a dummy segment at each end, so
both legs share the array's centre. The input pair is two-finger groups in
the order A B B A A B B A, and the pair, the bias mirror and the loads each
end in dummies.

- The first drawing split each w=2 l=2 load into four w=0.5 fingers. LVS
  merged them into w=2 and passed, but narrow fingers carry a different
  current at the same gate voltage from the w=2 units of the Z- mirror's
  steering sink that copies cm_drive, so the loop needed more input error to set the
  sink current. At ss_cold with Y at VMID - 0.2 V the load midpoint settled
  15.1 mV below VMID, against 3.0 mV with the cm_loop schematic in place of
  its extraction, and startup read 999 us against 50 (startup deck at
  ss_cold on d8c5d6a, the other five leaves extracted). Each load unit is now
  one w=2 l=2 finger, as in the mirror, the offset is back to 3.0 mV
  (startup bench at ss_cold on 773c3a0), and startup settles in 8.8 us at
  ss_cold on the six extracted leaves (`.ci/run` at f202f42).
- cm_loop_pm fell from 53.9 degrees with the cm_loop schematic (`.ci/run` at
  e16c193) to 52.4 on the six extracted leaves (`.ci/run` at f202f42), both
  at tt, the worst corner, with Y held at VMID. The bypass capacitors are
  now 6 x 6 um (Common-mode margin over the input swing).

### Trim DAC

The 63 bit units and the 8 units of the sink reference sit in an array of 7
columns and 11 rows. Bit 0 is at the centre and every bit is point-symmetric
about it, so each bit's centroid is the array's. No row carries more than four
nets. The reference, its cascode and the sink stand beside the array, the
sink's fingers interdigitated with its reference.

The ring around the array and the six empty slots hold dummy gates: the
unit's poly stripe, at the unit's pitch, over field and tied to vdd, with the
well edge where a ring of dummy units would put it. Dummy transistors were
drawn first, 40 a DAC, and every transistor of the flat netlist is simulated
with its own mismatch draw in every deck of the macro. One trim deck (tt,
sample 18, one thread, at dcc7f9f with follower, x_buffer, z_mirror and
trim_dac extracted and bias and cm_loop as schematics) took 23.2 s with the
schematic DAC (59 lines a DAC)
and 40.9 s and 46.3 s in two runs with the drawn DAC of 163 transistors, each
run alone. Deleting the 40 dummies of each DAC from that netlist cut the deck
from 49.4 s to 34.0 s in two runs side by side, which is why the dummies are
gates only and the drawn DAC has 123 transistors. In `.ci/run` at f202f42,
with eight decks running at once, the 60 trim decks took 52.7 s each on
average, about half of the run's 101 minutes of user time. The run as a whole
took 19 min 3 s on 8 cores, against 15 min 14 s and 82 minutes of user time
with three leaves drawn (at e16c193). A second run at 575c8ba gave the same
figures in 24 min 54 s and 121 minutes of user time, and a run at 3a5f243 in
21 min 32 s and 119 minutes, within the budget of 30 minutes and 150
core-minutes but with less room than before. The run at d01d568 took 27 min
25 s and 137 minutes, with the trim decks at 72.9 s each, and two trim
samples run side by side on its netlists and on those of dd3b37e took 85 s
and 89 s, so that spread is the machine's.

The dummy gates keep the live edge units' poly pattern and well distance. What
they give up is the dummy diffusion beside the edge units, whose stress effect
the kit's models here do not carry, so it is neither simulated nor measured.
The trim_dac_steps bench gives 0.020, 0.028 and 0.045 LSB at tt, ss_cold and
ff_hot against 0.5 (`.ci/run` at f202f42). The planted fault, one bit-5 unit
joined to bit 4, reads 1.71 to 1.92 LSB.

- With the drawn DACs, trim_same_draw read 1.40 nA at ff_hot against 1 in a
  nominal trim run at dcc7f9f (netlists as above). The
  first untrimmed reading follows the step from code 0, where the cosim's
  outputs start, to the reset code 32, and switching bit 5 kicks the DAC's ib
  node, the gate of every cascode, through about 15 fF of drawn drain-to-gate
  coupling (7.7 fF of it from steer_b5). That node settles with a time
  constant of about 0.7 us, so the reading at 0.8 us was not settled, and the
  repeat follows another code step. Deleting only the ib-to-steer capacitors
  from that deck gave 0.35 nA. Both untrimmed readings now wait 1.8 us, as the
  supply steps do, and the same deck then read 0.089 nA, and the row reads
  at most 0.050 nA over the 20
  samples of each corner in `.ci/run` at f202f42. The code steps of the
  search itself are judged by their sign only, and every trim row holds.
- Each res_high_po segment carries its own head resistance in the model, so
  the ten-segment resistor of the sink's cascode bias sets ncas about 9 mV
  above the schematic's single resistor (operating point of the extracted
  DAC against its schematic at dcc7f9f). LVS merges series segments, so this
  does not show there.

### Assembly

The two DACs sit along the bottom, so their codes run straight down to pins on
the bottom edge. Above them the output column (follower over x_buffer over
z_mirror) stands on the right and the common-mode loop and the mirrored bias
on the left, against a spine channel between the two columns that every side
port faces. Wires run on metal3 along x in the channels and on metal4 along y,
over the leaves only where they hold no metal4. X and vmid, which carry I_X,
are 1 um wide, and x_sense leaves the X wire just above R_X, so the follower
senses X at the resistor. Two rings, vss on a substrate tap outside and vdd on
a well tap inside, each in metal1 and metal4, take every leaf's rails through
metal5 straps to the ring on its side. The stacks stand on the rails where the
leaf has no via or upper metal near, found by the script, because a via that
partly overlaps a leaf's via is an error. The first stacks stood at the rails'
port labels, which sit on leaf vias, and Magic's DRC reported the partial
overlaps. Each leaf and R_X take the macro's
name as a prefix inside its GDS (giant_balance_bias and so on), so they
cannot clash with cells of the same name elsewhere in a chip.

The macro's extraction, less its leaves' own (`signoff extract` of the macro
and of each leaf at 1f63ff9, capacitance only), gives the wire loads between
the blocks, which now stand in `giant_balance_core.spice` for the configurations
that simulate the leaves one by one. They were estimates before:

| Net | Estimate before (fF) | Drawn (fF) |
|---|---|---|
| drive | 20 | 10.9 |
| feed_p | 15 | 35.7 |
| feed_n | 15 | 17.4 |
| x | 40 | 77.5 |
| cm_drive to cm_gate | none | 14.3 |
| zp | none | 50.4 |
| zn | none | 59.0 |
| enable | 50 | 81.7 |
| enable_n | 50 | 78.7 |

With them, cm_loop_pm read 52.36 degrees at tt and x_loop_pm 62.96 at ff_hot
(stability bench at the three corners on the six extracted leaves, on
a35d398, which added them).

- The first assembly ran x_sense into the channel above the X wire's turn
  down to R_X, so the two never met, and LVS of the macro reported the
  follower's input and the X DAC on a net apart from x. The x_sense track
  now runs below the X track and drops onto the X wire.
- The cell scripts each carried their own copies of the via stack, metal3
  riser, pin label and write-out, and x_buffer and trim_dac the same device
  placement procedures. These now live once in `layout/shapes.tcl` and
  `layout/devices.tcl`, and the written GDS of every cell was compared with
  KLayout before and after: identical geometry and labels. The write-out
  counts Magic's full-rule DRC only after the GDS is written, because a full
  check before it dropped the resistor marker layers from the GDS of
  cm_loop and trim_dac while they were drawn. Follower, bias, cm_loop and
  z_mirror still place their devices with procedures of their own, written
  to other conventions. The planted sense-cut fault's patch called one of the
  removed copies, so its build failed in the first whole run after the move
  (at 67c9e86) and the fault counted as an error, not a catch; it now uses
  the shared via stack and reads 0.54 MOhm against at least 100 at tt.

On the whole macro, extracted flat with every wire between its blocks, the
transfer bench's balance reads 0.057, 0.144 and 0.213 percent at tt, ss_cold
and ff_hot (macro configuration in `.ci/run` at f202f42), within 0.002 of the
same bench on the leaves one by one with the wire loads above.

The leaves fill about 45 percent of the macro. The DAC row leaves room on its
right, and the left column room above the bias, because the output column sets
the height above the DACs. Stacking both DACs in the left column would save
an estimated 12 percent of the area, with the Z- codes leaving by another
edge, and is not done.

### Common-mode margin over the input swing

The stability bench first held Y at VMID for the common-mode runs. At Y =
VMID + 0.4 V with no capacitance on the outputs the margin read 49.34 deg at
ff_hot and 47.76 deg at ff, 1.98 V, -40 C with resistors and capacitors low,
against 50 (stability bench at b2b5c7c, `signoff sim` at ff_hot and at the
crossing ff_cold_res_low, six extracted leaves). The bench now runs the loop
at Y = VMID and VMID +/- 0.4 V with 0 and 5 pF on each output, and the
crossings run has ff_cold_res_low.

Probes outside CI, at ff_cold_res_low on the six extracted leaves of b2b5c7c
with the loop broken at cm_drive and cm_gate, split the loop into its parts.
The outputs' own impedance to a common-mode current and the sense network kept
their phase within 1.5 deg up to 20 MHz over the three levels, and the
amplifier within 0.6 deg at the crossover. The phase was lost between
cm_gate and the current into ZN: 9 deg at 20 MHz and 2.8 deg at the 6.7 MHz
crossover. The steering sink's cascode (w=20 l=1) took its gate from vbn,
which also biases the nmos mirror's cascodes from a 1.25 uA diode. nsk follows
cm_gate within 2 dB, and through the cascode's Cgs vbn followed at -11 dB. At Y
= VMID + 0.4 V the nmos mirror carries the 125 uA peak with its reference near
triode, so the same signal on vbn moved the mirror gate na 23 dB more than at
VMID, and the mirror put a lagging current into ZN beside the sink's own.

Each attempt below is the stability bench by `signoff sim` at each corner, on
the six extracted leaves unless a cell is named as schematic. The two middle
rows ran on working trees between b2b5c7c and d01d568 that were not committed.
Figures are the worst common-mode margin in degrees, and a dash marks a corner
not run.

| Circuit | tt | ss_cold | ff_hot | ff_cold_res_low |
|---|---|---|---|---|
| As drawn at b2b5c7c | 51.81 | - | 49.34 | 47.76 |
| Own 1.25 uA bias diode for the sink cascode, z_mirror as schematic | - | - | 51.8 | 51.05 |
| Sink cascode w=10 l=0.5, drawn | 53.31 | 56.64 | 52.34 | 51.08 |
| That cascode with 6 x 6 um sense bypass capacitors, drawn (d01d568) | 57.65 | 61.16 | 56.13 | 55.18 |

- An own bias diode for the sink cascode removed the loss at Y = VMID + 0.4 V
  but left the margin at VMID where it was, and needs a pmos unit more in the
  full bias mirror row. It was not drawn.
- The cascode at w=10 l=0.5 keeps its W/L with a quarter of the gate. It
  also lifts the pole at nsk, which raised the margin at VMID. At ff_hot the
  margin still falls by 2.0 deg from VMID to VMID + 0.4 V and by 1.5 deg to
  VMID - 0.4 V. That rest was not traced.
- The cm_loop schematic gives about 2.7 deg more than its extraction, whose
  resistor array adds capacitance at the sense node (ff_cold_res_low, with
  the z_mirror schematic of the second row). The bypass capacitors,
  about 75 fF each at 6 x 6 um, lift the margin by about 4 deg at every level
  and load ZP and ZN alike. They grow away from the array, because a MIM
  capacitor keeps 1.34 um from other metal3 (capm.11) and the zp and zn
  columns run beside the array.

In the whole run (`.ci/run` on a clean clone of d01d568) cm_loop_pm reads
56.13 deg at ff_hot and cm_loop_pm_randles 57.90 deg at tt, and every other row
holds where it held. The listed misses were checked against that run: the
output noise stays 21.89 pA/rtHz at ff_hot, the printed drift reads 140 to
570 nA against 149 to 565 nA (`.ci/run` at f202f42), and the nominal balance
0.214 percent worst at ff_hot, as before. The 10-sample balance rows gave
other samples than at f202f42 (0.683 percent worst at ss_cold, against
0.718), so the mismatch draw moved with the netlists and the two runs cannot
be compared sample by sample. `make balance-yield` was not rerun. Neither
change touches a device of the inverting path or the Z+ copies.

## Real-number model

The model's DAC paths take their DC gain from a 4 uA test current injected into
X on the floating load and into ZN on the returned load, at code 32, so the
64-code sweeps stay an independent check of the model's DAC paths. The two
offsets are the sweeps' own points at code 32, so the model's error there is
zero by construction, and the other 63 codes of each sweep check the bit
weights and gains. The one transfer pole is
the Z- mirror's (27 MHz at tt), taken from the lag of -I_ZN behind I_ZP at
1 MHz. I_ZP itself leads I_X by about 1.2 degrees at 100 kHz, because the
output pair also carries the Miller capacitor's current, so the ZP path has no
pole. The model bench at tt gave 0.037 nA of error on the load current and
0.097 nA on the ZN pin current (`signoff sim ... model --corner tt` at
94e8ae3, extracted follower, x_buffer and z_mirror with the other cells as
schematics), and its THD at 50 kHz and 100 uA peak reads -51.3 dB against the
transistors' -52.3 dB (thd row, `.ci/run` at
4a4a243).

- ngspice's `sw` switch reads as open in an ac analysis even where the
  operating point has it closed, so the first returned-load ac run gave
  I_ZN = -I_ZP exactly. The ops and ac runs now return the load centre by
  altering a resistor, and the switch is used in the transient only.
- A transient started from the operating point of the sources' dc values, so
  the first check against a false operating point did not start from rest. It
  now runs with `uic`, and the drive node was seen at 0 V at 0.5 us.
- Each `op` restarted with gmin stepping at about 1.2 s, and the first whole
  run took 5 min 18 s. `option klu` and `option noopiter` brought it to
  0.75 s an op with the same currents to the printed digits.
- An 11-point piecewise-linear table of the output stage put a kink at zero
  current, and the model's THD at 10 uA read -58 dB where a 41-point curve
  gives -64 dB. The table is now joined by a cubic Hermite curve, solved by
  Newton's method (-63.1 dB).

## Trim logic

- The first SAR bench run took 6 minutes, with 34 model instances each
  stepping every 5 ns. The model settles a full-scale code step within 1 nA in
  0.5 us, so the bench clocks at 1 MHz, not the tester's 100 kHz, and runs in
  36 s with the same results.
- `$fatal` printed a line that the sign-off reads as a failed run, so under the
  planted fault both logic rows came back not measured. The testbenches now
  call `$stop` on a failure and run under `vvp -N`, which exits 1.
- Icarus passes no unpacked arrays to tasks, so the lanes use a packed type,
  and Verilator stopped with an internal error on an `int'` cast, so both
  testbenches run in Icarus.
- A full-scale offset (4.0 uA, 31.5 LSB) rightly ends at code 0 or 63 with
  at_limit high. The at_limit-low checks therefore stop at 3.8 uA on X and
  3.0 uA on Z-, and the 4.0 uA lanes are checked for their distance to the
  best code.
- The stock flow times trim_sar at ss_100C_1v60 and ff_n40C_1v95 with the
  flow's one nominal-RC parasitics file (6_final.spef), not minimum and
  maximum RC per corner.

## Power-down

The `powerdown` bench (`benches/powerdown.sp`) drives enable through 1 kOhm
with 10 ns edges and measures the DUT's own vdd pin, apart from the ibias
mirror. It first finds the X code by a six-step search of operating points on
the floating load, then holds that code on the trim pins for four transients:
a power-down cycle on the floating load, a wake-up from the off operating
point with Y at VMID + 0.2 V, the two pins held about VMID with enable low,
and both enable edges into a Randles electrode a side. An operating point
that fails stops the run, because the bench turns off ngspice's transient
fallback (`optran`), and a failed search point reads 999 nA on the trim row.

The figures below are schematic, from `signoff sim signoff/giant_balance.toml
powerdown --corner CORNER --schematic` at 6c9e29e. Each corner takes about
20 s on one core.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| powerdown_supply (nA), one row a corner | 2.90 | 1.49 | 372 | 1000, 2.4, 880 |
| powerdown_pin_current (nA) | 0.23 | 0.12 | 32.7 | at most 50 |
| powerdown_zp_zn_resistance (MOhm) | 1.4e5 | 2.9e6 | 6.7e4 | at least 100 |
| wake_up (us) | 2.44 | 2.94 | 2.29 | at most 50 |
| powerdown_edge_charge (pC) | 14.5 | 47.9 | 14.2 | at most 1000 |
| powerdown_trim_kept (nA) | 0 | 0 | 0 | at most 10 |
| X code found, trimmed load current (nA) | 32, 29.0 | 31, 41.9 | 32, 123 | |

Every row is met. The pin current at ff_hot (ZN held at VMID - 0.2 V) uses
two thirds of its limit, and is the row to watch when the cells are redrawn.

On the drawn cells, in the whole run at e16c193, the figures are:

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| powerdown_supply (nA), one row a corner | 4.08 | 1.69 | 465 | 1000, 3.4, 1240 |
| powerdown_pin_current (nA) | 0.29 | 0.15 | 39.0 | at most 50 |
| powerdown_zp_zn_resistance (MOhm) | 7.9e3 | 2.7e6 | 1.7e4 | at least 100 |
| wake_up (us) | 2.45 | 2.64 | 2.31 | at most 50 |
| powerdown_edge_charge (pC) | 14.8 | 39.2 | 4.8 | at most 1000 |
| powerdown_trim_kept (nA) | 0 | 0 | 0 | at most 10 |

The pin current at ff_hot comes from ZN. On the schematics the pmos mirror
copy's cascode (xp8) carries about 20 nA of it and the steering source's
cascode (xpstc) about 8 nA (operating point with enable low, one device's
drain lifted off ZN at a time).
At tt, drive reaches vdd and gate_n reaches vss within 0.5 us of the falling
edge.

### Failures met

- The supply ammeter swung about 600 nA either way at every time step after
  the falling edge, because of trapezoidal ringing, while its average was a
  few nA. The bench integrates with Gear.
- The first trim row read the load current of the last trial code (33 at tt,
  -95.8 nA), not that of the code found (32, 29.0 nA), because the search
  left the trial on the pins. The bench now sets the code found before the
  cycle. With bit 0 forced high 20 us after the rising edge the row reads
  125 nA, so it catches a code lost over the cycle.
- With enable held low through the wake-up run, the wake-up row reads 999 us,
  so a macro that never wakes fails it.

- The ibias pin switch was first a lone nfet_01v8_lvt. Its source sits at the
  diode's level, near 0.9 V, so at ss, -40 C and 1.62 V it had 0.76 V of V_GS
  less its body effect, dropped 0.63 V at 10 uA, and pushed the pin to 1.49 V.
  The bench's pfet mirror then left saturation and gave 8.4 uA, which cut the
  X loop's gain at 50 kHz to 37.1 against 40 at ss_cold (stability bench on
  the drawn cells). A pfet_01v8_lvt in parallel, whose well sits on the pin,
  now carries the current there. The pin sits at 0.95 V, the source gives
  9.95 uA, and the gain at 50 kHz is 43.0 at ss_cold.

### Supply limits at ss_cold and ff_hot

The supply figure is averaged 30 to 50 us after enable falls, so at tt it
holds 0.9 nA of discharge tail over the 2.0 nA of DC leakage (the tail is
below 0.1 nA after 2 ms). The corner limits scale the tt figure by the kit's
ratio of off current (V_GS = 0, V_DS = vdd) at each corner to that at tt, for
ten devices of the four kinds left across the supply, at sizes used in the
cells. Every path from the vdd pin runs through such devices, so the largest
ratio bounds the figure.

| Device | ss_cold / tt | ff_hot / tt |
|---|---|---|
| pfet_01v8_lvt w=8 l=2, w=20 l=2, w=20 l=4, w=2 l=8 | 0.08 to 0.66 | 81 to 304 |
| pfet_01v8 w=1 l=0.15 | 0.006 | 163 |
| nfet_01v8_lvt w=6 l=4, w=12 l=4 | 0.39 to 0.56 | 16 to 23 |
| nfet_01v8 w=8 l=8, w=1 l=0.15, w=2 l=2 | 0.78 to 0.84 | 4.6 to 23 |

At -40 C every device but the short pfet_01v8 (0.25 pA above the floor)
leaks less than ngspice's gmin of 1 pA/V a junction, so the ss_cold ratios
are mostly those of that floor. On the schematics the tt figure was 2.90 nA.
On the drawn cells, with the pmos half of the pin switch, it is 4.08 nA
(`signoff sim` of the powerdown bench at 92d9ad9), so the limits are
4.08 nA x 0.84 = 3.4 nA at ss_cold and 4.08 nA x 304 = 1240 nA at ff_hot, where
the same run reads 1.69 nA and 465 nA. On the schematics at ff_hot, z_mirror
carried 231 nA of the 372 nA, in its wide pfet_01v8_lvt mirrors and cascodes.
The limits follow the tt figure, so they must be worked again whenever it
moves.

### Planted fault

`cm_loop_sense_cut_shorted` ties the four sense-cut gates to the rails. In a
copy of the project at d7036b5 with the patch applied, the bench reads
0.52, 0.58 and 0.48 MOhm between ZP and ZN at tt, ss_cold and ff_hot, against
at least 100 MOhm. It also reads 763, 688 and 824 nA of pin current, and the
other rows move by less than 0.2 percent. The faults check of `signoff run` judges it
in the whole run, whose figures are in the README.
