Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who
had only the requirements and the plan. Each finding below held for the plan
and was fixed in it, or is still open. A second review of the plan added
cases R2-1 to R2-3, a review of the trim, verification and layout changes
added DR19 to DR22, and a reading of the first circuit's netlists and
waveforms at tt added R3-1 to R3-3. The last column names the bench, row or run that covers
the finding. Figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - On a floating load the pin currents are equal by Kirchhoff's law, so
       zn_ratio copies zp_ratio and a Z- mirror 10 percent low passes.
     - serious
     - The transfer bench returns the load centre to VMID through a 0 V
       source and measures each pin. The randles bench returns its body node
       for the ratios.
     - transfer and randles benches; planted layout fault
       z_mirror_copy_on_reference, which must fail z_mirror_error
   * - DR2
     - With the load returned, the common-mode loop cannot correct the
       mirrors at 100 kHz, so mirror error is imbalance.
     - serious
     - The inverting mirrors carry the balance alone, cascoded, with their
       poles above 16 MHz at standby.
     - transfer bench, balance row at every corner
   * - DR3
     - The X loop gain moves with the class-AB current, which gives a THD
       near -28 dB at 50 kHz.
     - serious
     - Miller capacitor from X to drive, 25 uA output standby, crossover and
       50 kHz gain printed at three input levels.
     - stability bench (x_loop_pm, x_loop_crossover, x_loop_flatness,
       x_loop_gain_50k), thd row
   * - DR4
     - Up to 94.5 DAC units in parallel at X load it to 42 to 127 kOhm and
       spoil the transfer ratio.
     - serious
     - Steered and cascoded units, at least 4 MOhm for the whole DAC at every
       code over X = VMID +/- 0.4 V.
     - dac_rout bench, row dac_output_resistance; transfer rows
   * - DR5
     - Without placed capacitance the common-mode crossover lands near
       25 MHz and the margin falls below 22 degrees.
     - serious
     - A 1 pF MIM capacitor on ZN sets the common-mode pole. The margin is
       taken with 0 and 5 pF on each output.
     - stability and randles benches, cm_loop_pm rows
   * - DR6
     - The peak current is largest with resistors low at -40 C (121 uA) and
       smallest with resistors high at 85 C (85 uA).
     - serious
     - Output devices, copies and mirrors sized for 125 uA at ss, -40 C,
       1.62 V. The every-corner function band is 80 to 125 uA.
     - function rows; make crossings, recorded in doc/crossings.md
   * - DR7
     - The sense string takes 0.8 percent of the current in phase.
     - minor
     - Added to the transfer budget.
     - transfer rows
   * - DR8
     - A one-sided search ends within one LSB, not half an LSB.
     - minor
     - Budget corrected to about 280 nA at 3 sigma.
     - trim bench, trimmed_dc row
   * - DR9
     - Repeating the search at the drift conditions reports a residual, not
       drift, and a new netlist can draw another sample.
     - minor
     - The 27 C code is written back through load and code_in in the same
       ngspice session, and the untrimmed current is read again.
     - trim bench, rows trim_code_written_back and trim_same_draw
   * - DR10
     - A reset to code 0 drives 4 uA into the electrodes, and a search that
       ends at a limit goes unseen.
     - minor
     - Reset code 32 and an at_limit output.
     - trim bench prints search_at_limit; SAR bench not built yet
   * - DR11
     - A model that reuses the 100 kHz gain for the DAC path is off by up
       to 152 nA.
     - minor
     - The DAC path takes its gain from a DC sweep of the DAC alone.
     - model bench, not built yet
   * - DR12
     - Wide sense resistors load the sense node and pull its pole down.
     - minor
     - w = 0.35 um and 257 kOhm nominal.
     - stability bench
   * - DR13
     - Gate load and gain spread of the plan described different devices.
     - minor
     - Budgets recomputed.
     - stability bench
   * - DR14
     - References and copies of the inverting path sit at different V_DS,
       which gives 2 to 4 percent imbalance on a returned load.
     - serious
     - The mirror inputs hold feed_p and feed_n near VMID through common-gate
       devices biased from a replica, and every mirror device is cascoded.
     - transfer bench at every corner, balance and zn_transfer rows
   * - DR15
     - At the signal peaks the output-node resistance falls, so a loop-based
       balance was half its budget.
     - serious
     - Superseded by DR2. The common-mode margin runs keep the real output
       resistance.
     - stability bench, cm_loop_pm rows
   * - DR16
     - VMID fed through 1 kOhm would carry I_X and cut it to 80 uA.
     - minor
     - Benches drive VMID through 10 Ohm.
     - every bench
   * - DR17
     - The Randles DC path cannot carry the 100 uA of a DC input at the
       swing ends, so the X loop cannot be biased there.
     - minor
     - Randles margins are taken at Y = VMID, and the peaks are covered in
       transient.
     - randles bench
   * - DR18
     - A balanced output level that differs from the steering sink's gate
       gives about 20 mV of midpoint offset.
     - minor
     - lvt amplifier inputs, and a steering sink of the amplifier's load unit
       at a 4 to 1 ratio, both cascoded.
     - startup row
   * - R2-1
     - With the body returned and Y at VMID, I_ZP is trimmed near zero but
       I_ZN keeps the feed copy and mirror errors, so DC current flows into
       the ZN electrode while trimmed_dc passes.
     - serious
     - A second DAC at ZN, searched on the returned load after the X search
       on the floating load, on the same mismatch draw.
     - rows returned_zp_dc and returned_zn_dc of the trim bench
   * - R2-2
     - A system that ties the tester clock off never loads the fused code if
       load is sampled on the clock.
     - serious
     - A held load drives the DAC from code_in without a clock edge, and a
       clock edge while load is high stores the code.
     - sar_bench row, whose lanes include a power-up with load held and no
       clock edge
   * - R2-3
     - With Y at VMID the start-up row passes with a dead X loop.
     - serious
     - Y sits 0.2 V above and then below VMID during the ramp, and the load
       current must match I_X within 5 percent.
     - startup bench
   * - DR19
     - The ZN DAC drives more current out of the pin at a higher code, so a
       Z- search whose sign is that of the current out of the pin runs to a
       code limit.
     - serious
     - The tester's sign in the Z- search is 1 when the ZN pin's DC current
       flows into the pin.
     - trim bench figure zn_search_at_limit, and the sar_bench row, whose
       lanes hold a known-answer search of each sign for each target
   * - DR20
     - One 10-sample transfer run at ff_hot gave 1.05 percent worst balance,
       2 of 10 samples over 1 percent, because nominal error and copy and
       mirror mismatch were not budgeted together.
     - serious
     - Larger nmos units in the X buffer and the Z- mirror, equal
       common-mode pole capacitors on zp and zn, and later the balance work
       of PR1 and PR5. The whole run at e16c193 reads 0.734 percent worst
       (ss_cold). Over 100 samples a corner about 1 percent of parts are
       over 1 percent at ss_cold (Balance yield document).
     - rows zp_transfer_mismatch, zn_transfer_mismatch and balance_mismatch
       at every corner
   * - DR21
     - A model that takes the ZN DAC's gain from the DAC alone is off by
       0.3 to 0.5 uA at codes 0 and 63 on a returned load, and a row on the
       floating load cannot see it.
     - serious
     - The model takes the ZN gain from the whole circuit with the load
       centre returned, and its own row compares the ZN pin current at all
       64 Z- codes.
     - model bench, row model_zn_agreement
   * - DR22
     - A larger Miller capacitor buys X loop margin only by losing loop gain
       at 50 kHz at ss_cold.
     - minor
     - A series resistor of 6 kOhm with the Miller capacitor, and the output
       standby raised to 37.5 uA, for at least 62 degrees at every corner
       with the crossover above 2 MHz at ss_cold.
     - rows x_loop_pm, x_loop_crossover and x_loop_gain_50k
   * - R3-1
     - The Z- mirror's input comment said feed_p moves little, but it moves
       from 0.88 V to 1.01 V over a 10 kHz cycle at tt, and DR14's V_DS
       matching rests on it.
     - minor
     - The comment now says how far feed_p moves. The feed copy's cascode,
       whose gate follows X, keeps that movement off the copy's drain.
     - rows randles_zn_compliance and zn_transfer
   * - R3-2
     - The follower's gain in place was 41.0 dB at ff_hot, because drive
       idled 0.45 V below vdd and the output-side top source and cascode ran
       out of V_DS.
     - serious
     - The output standby was raised to 37.5 uA, so drive idles 0.50 V below
       vdd at ff_hot, and the top sources and cascodes keep 0.26 V and 0.24 V.
     - row follower_gain of the follower configuration, at every corner
   * - R3-3
     - drive and gate_n idle 0.6 V from their rails, and their capacitance
       sits inside the X loop.
     - minor
     - The drawn cells keep both nodes short, and the stability rows run on
       the extracted netlists.
     - rows x_loop_pm and x_loop_pm_randles on the extracted cells

Review of the plan for balance margin, power-down and the whole macro
----------------------------------------------------------------------

A reviewer with no part in the change read the specification and the plan for
the balance margin, the power-down mode and the drawn macro, and worked each
case by hand. PR1 and PR4 to PR7 belong to the balance and power-down step.
PR2 and PR3 belong to the step that draws bias, cm_loop and trim_dac and the
whole macro.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - PR1
     - The balance is a magnitude, so its mean sits above its nominal. A
       design at 0.25 percent nominal and 0.2 percent sigma on the magnitude
       gives a mean plus three sigma near 0.97 percent, not 0.85.
     - serious
     - The aim is stated on the measured distribution: over 100 samples the
       mean plus three sigma of the balance at most 0.85 percent at every
       corner, and the sigma of each part at most 0.2 percent.
     - ``make balance-yield`` (Balance yield document), and
       balance_mismatch at every corner
   * - PR2
     - A DAC of single binary-weighted devices cannot be placed
       common-centroid by bit, and its 31 to 32 step has 0.40 LSB of sigma.
     - serious
     - Every bit is built of equal w=2 l=8 units, 63 in all, placed in one
       array with bit 0 at its centre and every bit point-symmetric about
       it, with dummy gates around the array.
     - trim_dac_steps in the trim_dac configuration on the extracted cell
       (0.045 LSB worst, ``.ci/run`` at f202f42), the planted fault
       trim_dac_unit_on_wrong_bit, and the trim rows over 20 samples, which
       carry the units' mismatch
   * - PR3
     - A 235 kOhm sense resistor falls to 194 kOhm with resistors low at
       -40 C, under the 200 kOhm of the specification.
     - minor
     - The built resistors are two res_high_po of l=128 um a side, drawn as
       eight segments each.
     - cm_sense_resistance in the cm_loop configuration on the extracted
       cell (242.8 kOhm worst, at ff_hot, ``.ci/run`` at f202f42), and its
       crossing row cm_sense_resistance_crossing, 227.4 kOhm at
       ss_cold_res_low (``make crossings`` at d01d568)
   * - PR4
     - With enable low, drive and gate_n would float on about 10 pF and the
       output pair would keep about 15 uA in each copy, sourced into the
       electrodes.
     - serious
     - Every gate that sets a current has its own switch to its off rail in
       its leaf cell, drive to vdd and gate_n to vss among them, and the
       chain gates of the floating pair too, so it cannot join them.
     - powerdown bench, rows powerdown_supply, powerdown_pin_current and
       powerdown_edge_charge, and the planted fault cm_loop_sense_cut_shorted
   * - PR5
     - Raising the Z- mirror poles to remove the quadrature part costs at
       least 0.15 mW or 1.45 to 2.1 times the random term.
     - minor
     - A res_high_po in each Z+ copy gate line (8.1 kOhm for the pmos
       copies, 17.9 kOhm for the nmos copies) lags the copies like the mirror
       that the opposite feed copy drives. The quadrature part is at most
       0.14 percent at every corner on the drawn cells, from 0.36.
     - transfer bench at every corner, ``make balance-yield``,
       quiescent_power
   * - PR6
     - With Y at VMID, X rests at VMID when powered down, so a wake-up row on
       \|V_X - V_Y\| passes at once with a dead follower.
     - minor
     - Y is held at VMID + 0.2 V across the edge, and the row takes the last
       exit from the band of all three errors.
     - powerdown bench, row wake_up
   * - PR7
     - Pulling the ibias diode's gate low would sink the whole bias current,
       and an ideal source into an opened pin has no DC solution.
     - minor
     - An nfet in series between the pin and its diode opens, and every bench
       feeds ibias from a pfet mirror on vdd.
     - powerdown bench, row powerdown_supply, and every bench through
       benches/bias_source.inc
   * - CM1
     - At Y = VMID + 0.4 V the common-mode margin fell to 47.8 deg at ff,
       1.98 V, -40 C.
     - minor
     - Steering-sink cascode w=10 l=0.5, and 6 x 6 um sense bypass
       capacitors.
     - cm_loop_pm at three Y levels, ``make crossings``

Cases of the balance and power-down step
----------------------------------------

Figures are from `.ci/run` on a clean clone of e16c193, on the extracted
follower, x_buffer and z_mirror with the other cells as schematics, unless
another run is named.

- Nominal balance: 0.05, 0.14 and 0.22 percent at tt, ss_cold and ff_hot,
  from 0.40, 0.35 and 0.62 percent. The quadrature part is at most 0.14
  percent and the in-phase part at most 0.18 percent.
- Balance under mismatch (PR1): over 100 samples a corner, the mean plus
  three sigma is 0.659, 0.932 and 0.645 percent, and the in-phase sigma 0.244,
  0.352 and 0.192 percent, so the aim is met at ff_hot only
  (`make balance-yield at 81d2a7b`). It stays in the pending list.
- Power-down (PR4, PR6, PR7): every power-down row is met at every corner,
  with 4.08 nA of supply current at tt, 39.0 nA of pin current at ff_hot,
  2.64 us of wake-up and 39 pC of edge charge worst. The planted fault
  cm_loop_sense_cut_shorted is caught by powerdown_zp_zn_resistance.
- The ibias pin switch first starved the bias source at ss_cold, which cut the
  X loop's gain at 50 kHz to 37.1. A pmos in a well on the pin mends it
  (43.0 at ss_cold).
- The cascode-gate clamps raise the printed drift to 527 nA worst, which
  stays in the pending list.

Cases of the trim, mismatch and layout step
-------------------------------------------

Figures are from `.ci/run` on a clean clone of 731b7f7, on the extracted
follower, x_buffer and z_mirror with the other cells as schematics, unless
another run is named.

- Z- trim: a second DAC at ZN, searched on the returned load, brings
  returned_zn_dc from 1552 nA to 122 nA worst, and no Z- search of the 60
  samples ends at a code limit.
- Mismatch: zp_transfer_mismatch and zn_transfer_mismatch are met at every
  corner, and balance_mismatch misses at ss_cold (1.34 percent, 1 sample of
  10) after three recorded attempts.
- X loop margin: 61.7 degrees worst (ff_hot) on the extracted cells, with the
  crossover at 2.27 MHz and 43.8 dB of loop gain at 50 kHz at ss_cold.
- Noise stretch: 20.8 pA/rtHz at ff_hot and 18.4 at tt, down from 30 to 34.
- Trim range: the X buffer's copy standby mismatch adds to the follower's
  offset. The trim yield run (200 samples at tt) ends every search inside the
  code range.
- Lean benches: the whole CI took 8 min 21 s on 8 cores and 57 min of user
  time, against 38.5 min and 233 min before.
- Crossings: every row, with the trim bench, is met at the four crossings
  (`make crossings`).
- Layout: follower, x_buffer and z_mirror pass DRC and LVS, and the planted
  layout fault z_mirror_copy_on_reference is caught by z_mirror_error.
