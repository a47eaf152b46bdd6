# dowref

dowref is a resistor-free 10 uA bias-current reference for IHP SG13G2 processor dies.
The difference of the base-emitter voltages of two npn13G2 diodes at an emitter ratio of
8 is made equal to the difference of the overdrives of an NMOS pair at a width ratio of 2
(the technique of Falconi, D'Amico, Scotti and Trifiletti, "Low Voltage CMOS Current and
Voltage References without Resistors", after Buck et al.), so the output follows
µCox·VT² and no resistor's spread sets it. It is specified to hold 6.5 to 14 uA from
-40 to 125 C on a 1.14 to 1.32 V analog rail, with power-down, a copy of the output on a
test pin, a forced-start check, and a test controller unlocked by a 16-bit key from the
wafer tester.

Status: the whole circuit is built as first-cut transistors (schematic) with the
controller as RTL, and every transistor row of the specification has its bench. The
core is not drawn yet; the real-number model, the controller's own benches and its
OpenROAD flow come later. The sign-off ends SIGNOFF OPEN: what is not met or not built
yet is listed in signoff/pending, which CI prints.

## Block diagram

```
 AVDD ──┬─────────────────┬──────────────────┬──────────────────┬──────────────┐
        │                 │                  │                  │              │
  dowref_start       dowref_amp         dowref_core         dowref_out     dowref_ctl ── DVDD
  PMOS sense copy    5T, NMOS pair      Q1 (16 npn13G2)     PMOS copies    level shifters
  against a long     D1 against VB2,    Q2 (128 npn13G2)    behind LV      DVDD to AVDD,
  NMOS sink; NOR  ─▶ drives PG       ─▶ M1 (2 units), M2 ─▶ cascodes:      DVDD sense
  kick on PG         (tail from NB)     (4 units), PMOS     IOUT always,   (normal mode
        ▲                 ▲             mirror M3..M7 on    ATEST in 10    while DVDD is
        │                 │ NB          PG; C_PG PG to D1   and 11         low)
        │                 │                 │ NT NR VB2 VE      ▲              ▲ pd tsel fs
        │                 └──── dowref_bias: M8 (replica of M2), M9:M10 = 1:2, VE switch
        └──────── PD/PDB, FS/FSB, TEN/TENB (AVDD level) from dowref_ctl ───┘
                                                                 dowref_tmode (RTL, DVDD)
                                                                 TCK, TDI, RST_N
```

| file | what |
|---|---|
| analog/dowref_core.spice | the npn13G2 array (3x3 cells of sixteen instances, Q1 the middle cell), the NMOS pair M1/M2, the PMOS mirror M3 to M7, C_PG |
| analog/dowref_bias.spice | M8 (replica of M2), the tail mirror M9:M10, the power-down and forced-start switches, the emitter switch VE |
| analog/dowref_amp.spice | the five-transistor error amplifier that holds V(D1) = V(VB2) |
| analog/dowref_start.spice | the start-up: sense copy, long NMOS sink, NOR, kick |
| analog/dowref_out.spice | the cascoded IOUT and ATEST copies and their cascode bias |
| analog/dowref_ctl.spice | level shifters and the DVDD sense |
| analog/dowref.spice | the analog top that wires the six cells |
| rtl/dowref_tmode.sv | the test controller (key, mode register, received-bit counter, reset release on TCK) |
| rtl/dowref_tmode_cosim.sv | the d_cosim wrapper (one input vector, one output vector) |
| benches/*.sp | one plain ngspice deck a row: iout, linereg, startup, iq, pd, tcopy, psrr, loop, top; blk_* are block decks |
| signoff/dowref.toml | the cells and benches; it includes signoff/dowref.limits.toml, the project's equal copy of the locked rows |
| signoff/pending | what is not met or not built yet, with its best figure and reason |
| docs/review.md | the review table (design review R1 to R9) |
| doc/design_review.rst | the second review's cases 1 to 3, with what held for the plan and their status |
| docs/failures.md | each design failure met, with cause and fix |
| docs/attempts/ | recorded attempts on rows that were missed |

## Tools the project needs

- `signoff`, the machine's tested sign-off command. It is the project's sign-off: it
  judges every figure against the locked rows. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on the
  pending list.
- ngspice 45 with its d_cosim Icarus shim (ivlng.so), Icarus Verilog 13, the IHP SG13G2
  kit under PDK_ROOT, GNU make, python3.

## Set-up commands

```
make typ     # the main job: the rows' benches at tt (pd at ff_hot), then a table
make test    # the tests: build, then `signoff run` whole on each configuration in signoff/
```

`.ci/run` installs what is missing, runs `make test` with an empty HOME, prints
signoff/pending and fails on SIGNOFF FAIL or ERROR. While working, one bench at one
corner: `signoff sim signoff/dowref.toml BENCH --corner tt`.

## Results

Run: clean-clone CI of commit 5eb221b, 2026-12-24 (`.ci/run` with an empty HOME,
`signoff run signoff/dowref.toml` at tt, ss_cold, ss_hot and ff_hot; 3 min 1 s on 8
cores; SIGNOFF OPEN). All
figures are schematic; the rows set on extracted transistors are not yet run on them
(signoff/pending, core_layout and extracted_rows).

| row | limit | figure | where | status |
|---|---|---|---|---|
| iout_range | 6.5 to 14 uA | 8.18 to 10.45 uA | least at ss_hot, 125 C, 1.14 V | met (schematic) |
| line_reg | ≤ 2 % | 1.55 % worst (tt 0.12, ss_cold 1.23, ss_hot 1.52) | ff_hot | met (schematic) |
| mismatch_sigma | ≤ 5 % | 4.02 % | tt, 30 samples | met |
| startup | ≤ 20 us | 9.04 us worst (1 us / 100 us ramps: tt 2.23 / 0, ss_cold 3.86 / 0, ss_hot 9.04 / 0.58, ff_hot 7.73 / 1.72) | ss_hot, 1 us ramp | met (schematic) |
| iq | ≤ 90 uA | 55.35 uA | tt, 1.2 V, 27 C | met |
| pd_current | ≤ 200 nA | 81.7 nA | ff_hot, 125 C | met |
| test_copy | ≤ 3 % | 0.089 % worst | ss_hot | met |
| top_function | 0 mode errors | 0 | every corner | met |
| loop_pm | ≥ 45 deg | 51.2 deg worst (tt 73.1, ss_cold 69.1, ff_hot 74.5) | ss_hot | met |
| psrr_1meg (stretch) | ≥ 40 dB | −0.51 dB worst (tt 0.17, ss_cold 0.24, ff_hot 4.54) | ss_hot | not met (pending; docs/failures.md, F8) |
| model_match, tmode_bench, tmode_reset, flow_violations, flow_slack | | | | not built yet (pending) |

## Measured margins at tt (schematic)

Run: the tt runs of iout and iq in the CI run above (commit 5eb221b), read from their
logs. IOUT at 0.55 V.

| margin (design review) | -40 C, 1.14 V | 27 C, 1.14 V | 27 C, 1.32 V | 125 C, 1.14 V | plan's estimate |
|---|---|---|---|---|---|
| VB1 | 747 mV | 655 mV | 655 mV | 502 mV | near 0.9 V at -40 C (hbt wcs) |
| V(NT) (R3) | 376 mV | 299 mV | 298 mV | 195 mV | near 0.1 V at 125 C |
| V(D1) − V(VB2) (R1) | −9.8 mV | −13.0 mV | −10.6 mV | −14.5 mV | 0 (forced by the amplifier) |
| VSD of M5 (AVDD − VB1) | 393 mV | 485 mV | 665 mV | 638 mV | |
| VSD of M5 over the kit's VDSsat | 162 mV | 209 mV | 390 mV | 329 mV | |
| tail-ratio error, M10 against 2·M9 (R3) | 0.06 % | 0.06 % | 0.06 % | −0.72 % | M9/M10 may be in triode |

V(D1) − V(VB2) is the amplifier's systematic offset (its cause has not been split out
yet); it moves the VSD of M3 by 10 to 15 mV against M4 and M6. Its own effect on Iout has
not been measured apart; it is inside every Iout figure above. Over the 30 mismatch
samples at tt, 1.2 V, 27 C its sigma is 3.0 mV.

Quiescent current by block, tt, 1.2 V, 27 C (iq deck; the delivered IOUT excluded,
ATEST off):

| block | Iq | plan's budget |
|---|---|---|
| dowref_core (mirror branches M3, M4, M6, M5, M7; the bias and pair currents flow in them) | 51.09 uA | 50 uA |
| dowref_bias (draws nothing from AVDD itself) | 0 uA | in the core's figure |
| dowref_amp | 1.08 uA | 4 uA |
| dowref_start | 0.41 uA | ≤ 1 uA |
| dowref_out (cascode bias legs) | 2.76 uA | 5 uA |
| dowref_ctl | 3.3 nA | 0 static |
| total (row iq, limit 90 uA) | 55.35 uA | 60 uA (est.) |

## Parts to come, with the rules they must keep

- The drawn dowref_core (a klayout.db script: the 3x3 npn13G2 array in common centroid,
  Q1 in the middle; M1/M2 as common-centroid unit fingers; the PMOS mirror interdigitated
  with dummies), extracted. Its layout key goes into signoff/dowref.toml so that iout,
  linereg and startup run the extracted core inside the otherwise schematic top at every
  locked condition, gated by the locked limits (second review, case 2).
- The real-number model: iout is zero in power-down and while fs stands; the start-up
  delay counts from the latest of AVDD passing 1.14 V, pd release and fs release;
  model_match compares one restart of each kind with the transistors, beside the settled
  Iout (second review, case 3).
- tmode_bench and tmode_reset around the controller, the OpenROAD flow script, the four
  planted faults, `make corners` and `make mc`.
