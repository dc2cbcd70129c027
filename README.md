# giant_balance

giant_balance is a balanced-output second-generation current conveyor, a hard
macro on SKY130 1.8 V devices for the bioimpedance drive of a wearable patch.
The voltage at Y is copied to X, where R_X (4 kOhm res_high_po to VMID) turns
it into I_X. ZP delivers I_X and ZN delivers -I_X, 100 uA peak for Y = VMID
+/- 0.4 V, from 1.62 V to 1.98 V and -40 C to 85 C. A 6-bit current DAC at X,
set by a successive-approximation register from a tester's sign of the DC load
current, holds the DC electrode current near zero without a coupling
capacitor.

```
             +-----------+ drive  +--------------------+ zp -------------+
  y -------->| follower  |------->| x_buffer           |---------------+ |
  x_sense -->| (OTA)     |<--Cc---| class AB, copies   | feed_p,feed_n | |   load
             +-----------+        +--------------------+----+          | |
                                      | x                   v          | |
  trim0..5 --> [trim_dac] ----------> x -- R_X -- vmid  [z_mirror] ----|-+-- zn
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
| ibias | input | 10 uA bias current into the pin |
| y | input | Drive voltage, VMID +/- 0.4 V |
| x | inout | X terminal, up to 10 pF |
| zp, zn | output | I_ZP = I_X and I_ZN = -I_X |
| trim0 to trim5 | input | Trim code, offset binary, trim0 the LSB. Code 32 is the middle |

The trim register `rtl/trim_sar.sv` resets to code 32, runs a search on
`start` with one bit a clock, and takes a stored code on `load`. While load is
held, the code on `code_in` drives the DAC with no clock edge needed.

## Results

<!-- results: written by doc/results.py -->
<!-- end of results -->

The open items, with their reasons, are in `signoff/pending`. The design
review is in `doc/design_review.rst`, and the failures met while designing in
`doc/design_notes.md`.

## Set-up

The project needs the sign-off command `signoff`, installed on this machine,
which runs the benches at every corner and holds each figure to the
specification. Only its last line SIGNOFF PASS means signed off. It also needs
ngspice 45 with XSPICE and d_cosim, Verilator, Python 3.11 or later, and the
SKY130 PDK under `$PDK_ROOT`.

Two commands cover the work:

| Command | What it does |
|---|---|
| `make signoff` | Builds the SAR library for d_cosim and runs `signoff run signoff/giant_balance.toml` |
| `make test` | Builds, runs the project's own tests (`tests/run`), then the sign-off |

While designing, run one bench at one corner, for example
`signoff sim signoff/giant_balance.toml transfer --corner tt`. After a full
run, `doc/results.py signoff/giant_balance.toml build/signoff/giant_balance/spec "RUN" README.md`
rewrites the results table above. `make crossings` runs the short benches at
the crossings of process, supply, temperature and resistor corners, outside
CI, and records them in `doc/crossings.md`.
