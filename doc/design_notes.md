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
