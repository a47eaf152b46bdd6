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

The reference manual is [doc/datasheet.md](doc/datasheet.md): pins, operating
conditions, characteristics with the source and run of each figure, the modes and the
key, the real-number model and the figures.

Status: the whole circuit is built as transistors with the controller as RTL; the core
(the npn13G2 array, the NMOS pair, the PMOS mirror and C_PG) is drawn, passes DRC and
LVS, and runs extracted in every deck of the sign-off. A real-number model is fitted on
block runs and held to the whole circuit at every corner; the controller has its own
bench and reset test and goes through the stock OpenROAD flow. The sign-off of the drawn
core and the whole both end SIGNOFF PASS. signoff/pending, which CI prints, lists the
stretch row that is not met (seven attempts recorded in doc/attempts/psrr_1meg.md, over
two designs of the output block), the five cells and the macro not drawn yet, and two
rows on the kit's DRC deck.

## Block diagram

```
 AVDD ──┬─────────────────┬──────────────────┬──────────────────┬──────────────┐
        │                 │                  │                  │              │
  dowref_start       dowref_amp         dowref_core (drawn) dowref_out     dowref_ctl ── DVDD
  PMOS sense copy    5T, NMOS pair      Q1 (16 npn13G2)     half unit ─▶   level shifters
  against a thick-   D1 against VB2,    Q2 (128 npn13G2)    NMOS 1:1 ─▶    DVDD to AVDD,
  oxide sink; NOR ─▶ drives PG;      ─▶ M1 (2 units), M2 ─▶ PO ─▶ filter  ─▶ DVDD sense
  kick on PG         tail from its      (4 units), PMOS     PF, bypassed   (normal mode
        ▲            own PG copy        mirror M3..M7 on    by a timer;    while DVDD is
        │                               PG; C_PG PG to D1   cascoded       low)
        │                                                   copies: IOUT,
        │                                                   ATEST in 10/11
        │                                   │ NT NR VB2 VE      ▲              ▲ pd tsel fs
        │                 dowref_bias: M8 (replica of M2), M9:M10 = 1:2, VE switch
        └──────── PD/PDB, FS/FSB, TEN/TENB (AVDD level) from dowref_ctl ───┘
                                                                 dowref_tmode (RTL, DVDD)
                                                                 TCK, TDI, RST_N
```

| file | what |
|---|---|
| analog/dowref_core.spice | the npn13G2 array (3x3 cells of sixteen, Q1 the middle cell), the NMOS pair M1/M2, the PMOS mirror M3 to M7, C_PG |
| analog/dowref_bias.spice | M8 (replica of M2), the tail mirror M9:M10, the power-down and forced-start switches, the emitter switch VE |
| analog/dowref_amp.spice | the five-transistor error amplifier that holds V(D1) = V(VB2), and its tail bias |
| analog/dowref_start.spice | the start-up: sense copy, thick-oxide sink, NOR, kick |
| analog/dowref_out.spice | the re-mirror onto PO, the copies' gate PF filtered from PO through two sections with a timed bypass and a pre-charge, the cascoded IOUT and ATEST copies (thick oxide), their low-passed cascode bias chains, ATEST's switch and the steering of its copy to VSS while the route is off |
| analog/dowref_ctl.spice | level shifters and the DVDD sense |
| analog/dowref.spice, analog/dowref_wires.spice | the analog top that wires the six cells; the estimated wiring outside the drawn core |
| layout/dowref_core.py | the drawn core (klayout.db, the kit's npn13G2 cell and PCells) |
| layout/rules.py | the project's own measure of LU.b and the wide-metal spacing, which the kit's deck misses in part; tests in tests/test_rules.py |
| rtl/dowref_tmode.sv, rtl/dowref_tmode_cosim.sv | the test controller and its d_cosim wrapper |
| tb/dowref_tmode_tb.sv, tb/dowref_tmode_reset_tb.sv | the controller's self-checking bench with the model, and its reset test (Icarus) |
| model/dowref_rnm.sv, tb/dowref_rnm_tb.sv | the real-number model, and the bench that plays a supply and mode sequence into it |
| benches/model.py | the sign-off bench model: the fit on block runs and the comparison with the whole circuit |
| model/dvfs.py | `make model`: DVFS supply sequences on the model, doc/dvfs.md and Figure 5 |
| flow/config.mk, flow/dowref_tmode.sdc, flow/run.sh, flow/*.tcl | the controller through the stock OpenROAD flow, the sign-off bench flow |
| doc/plots.py, doc/datasheet.py | Figures 1 to 3 and 6; the datasheet's characteristics table from a sign-off run |
| benches/*.sp | plain ngspice decks: one a row (iout, linereg, startup, iq, pd, tcopy, psrr, loop, top), core for the drawn core's row, margins (device margins, schematic only), blk_ctl and blk_tmode block decks; the mode pins come from the kit's sg13g2_buf_1 on DVDD |
| benches/crossed.toml | the crossed corners of `make corners` |
| signoff/dowref.toml, signoff/dowref_core.toml | the sign-off configurations; each includes the project's equal copy of its locked limits |
| signoff/pending | what is not met or not built yet, with its best figure and reason |
| tests/faults/ | planted faults (patches), each starting with "deliberate test bug" |
| tests/test_psrr_known.py, tests/cases/psrr_*.sp | the psrr deck read on stand-ins of known rejection (40 dB, 60 dB under drift, a one-pole high pass, an unsettled run) |
| doc/design_review.rst | the review table: every finding with the test or run that shows it |
| doc/failures.md, doc/attempts/ | each design failure met, with cause and fix; attempts on missed rows |
| doc/corners.md, doc/mc.md, doc/dvfs.md | the recorded crossed corners, mismatch runs and DVFS sequences (generated) |
| doc/datasheet.md, doc/figures/ | the reference manual and its numbered figures (generated by make plots, make model, make layout) |

## Tools the project needs

- `signoff`, the machine's tested sign-off command. It is the project's sign-off: it
  judges every figure against the locked rows. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on the
  pending list.
- ngspice 45 with its d_cosim Icarus shim (ivlng.so), Icarus Verilog 13, the IHP SG13G2
  kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with Yosys, OpenROAD and
  KLayout, Python with the klayout module (PYTHON_EXE), GNU make, python3 with NumPy;
  matplotlib for the figures (`make model`, `make plots` install it in build/).

## Set-up commands

```
make typ      # the rows' benches at tt (pd at ff_hot), then a table
make test     # the tests: build (the controller, the drawn core and its rule check),
              # the rule script's tests, psrr read on stand-ins of known rejection, then
              # `signoff run` whole on each configuration
make layout   # build/gds/dowref_core.gds, doc/dowref_core_layout.png, the rule check
make lvs      # signoff's LVS of the drawn core;  make pex: its extraction
make corners  # the crossed corners, recorded in doc/corners.md (not gated)
make mc       # mismatch at every locked corner and by block, recorded in doc/mc.md
make model    # DVFS sequences on the model against 100 us of transistors, doc/dvfs.md
make tmode    # the controller's bench and reset test in Icarus, and its d_cosim deck
make plots    # Figures 1 to 3 and 6 of the datasheet from signoff sim runs
make datasheet RUN="..."   # the datasheet's characteristics from build/signoff
```

`.ci/run` installs what is missing, runs `make test` with an empty HOME, prints
signoff/pending and fails on SIGNOFF FAIL or ERROR. While working, one bench at one
corner: `signoff sim signoff/dowref.toml BENCH --corner tt`.

## Results

Run: clean-clone CI of commit 70efe2f, 2026-12-26 (`.ci/run` with an empty HOME: `make
test`, then `signoff run` on signoff/dowref.toml and signoff/dowref_core.toml at tt,
ss_cold, ss_hot and ff_hot; 11 min 19 s on 8 cores, none of them busy with other runs).
Both configurations end **SIGNOFF PASS**: dowref.toml with 15 of 15 rows met, the
stretch row printed and not met, and the faults C1, C2 and D1 caught; dowref_core.toml
with DRC 0, LVS match, its row met and fault L1 caught. In every analog row the core is
Magic's extraction of the drawn dowref_core and the other five blocks are schematic, with
the estimated wiring of analog/dowref_wires.spice (signoff's values.csv labels such a row
"schematic", since part of it is). The output block is the second design (doc/attempts/
psrr_1meg.md, "Second design") with the timers' reset in a dip of AVDD (doc/failures.md,
F42, F44, F45). The datasheet's characteristics table is written from this run. Rerun
on a clean clone of 5136637, whose changes since are documents and figures: 11 min 3 s,
the same verdicts and the same table of rows.

| row | limit | figure | where | status |
|---|---|---|---|---|
| iout_range | 6.5 to 14 uA | 9.14 to 11.01 uA | least at ss_hot, -40 C, 1.14 V | met (core extracted) |
| line_reg | ≤ 2 % | 1.26 % worst (tt 0.45, ss_cold 0.09, ff_hot 1.19) | ss_hot | met (core extracted) |
| mismatch_sigma | ≤ 5 % | 3.24 % | tt, 30 samples | met (core extracted) |
| startup | ≤ 20 us | 12.57 us worst (1 us ramps: tt 6.58, ss_cold 8.59, ff_hot 7.47; 100 us ramps 0) | ss_hot, 1 us ramp | met (core extracted) |
| iq | ≤ 90 uA | 79.49 uA (the ATEST copy's 10 uA steered to VSS while the route is off, F23) | tt, 1.2 V, 27 C | met (core extracted) |
| pd_current | ≤ 200 nA | 151.6 nA | ff_hot, 125 C | met (core extracted) |
| test_copy | ≤ 3 % | 0.17 % worst | ff_hot, ATEST 0.7 V | met (core extracted) |
| test_copy_mismatch | ≤ 3 % every sample | 0.60 % worst | tt, 30 samples, ATEST 0.4 V | met (core extracted) |
| top_function | 0 mode errors | 0 (the load of 10 from 00 moves IOUT by 0.023 to 0.062 %) | every corner | met (core extracted) |
| loop_pm | ≥ 45 deg | 64.8 deg worst (tt 72.7, ss_cold 79.4, ff_hot 77.5) | ss_hot | met (core extracted) |
| model_match | ≤ 3 % | 2.32 % worst (tt 0.88, ss_cold 1.02, ff_hot 1.16) | ss_hot, 20 us after a restart | met (core extracted) |
| tmode_bench | 0 failed checks | 0 | once | met |
| tmode_reset | 0 unknown outputs | 0 | once | met |
| flow_violations | 0 | 0 (routing, antenna, the platform's KLayout DRC without whole-chip density) | once | met |
| flow_slack | ≥ 0 ns | 0.120 ns (fast hold; setup 9.64 ns at slow) | slow and fast, 5 % derate | met |
| psrr_1meg (stretch) | ≥ 40 dB | 31.37 dB worst (tt 34.02, ss_hot 35.23, ff_hot 33.76); least from 1 kHz to 10 MHz 8.87 dB (ss_cold, 89 kHz) | ss_cold | not met (pending; seven attempts in doc/attempts/psrr_1meg.md) |
| core_iout (dowref_core.toml) | 6.5 to 14 uA | 9.19 to 10.43 uA | least at ss_cold | met (core extracted) |

Faults, same run: C1 (dowref_amp's PG pull-up on FSB) caught by pd_current, 1070.6 nA;
C2 (dowref_out's PO diode 264u instead of 240u) caught by model_match, 10.6 to 12.5 % at
the four corners; D1 (the controller's reset synchroniser one stage short) caught by
tmode_bench, 12 failed checks; L1 (the pair's gate bars on VB2) caught by LVS.

The output block's bypass, same run (psrr, 1 us ramp): it opens at 22.3 us at tt, 23.5
at ss_cold, 29.3 at ss_hot and 27.8 at ff_hot, and by 46 us after the 10 us ramps of
iout, linereg and tcopy, whose windows start 40 us or more after it; the filter's time
constant is 2.7, 2.1, 7.6 and 4.9 us; PF follows AVDD's ripple at 1 MHz within -57.4 dB
at ss_cold (PO -38.7 dB, VCP -39.8 dB). The peak of IOUT over its final value (startup
and top): 1.0006 at most on power-up, after power-down and after the forced start. With
the route off, ATEST passes 6.4 nA at most (tcopy, ff_hot, pin at 0.4 V). Hand runs of
the startup deck on the design of 70efe2f (doc/design_review.rst, Z3): PD raised and
released before the bypass opens, and mode 11 held for 100 us, each recover within 5 % in
15.7 us at most.

Recorded, not gated (doc/corners.md, doc/mc.md, doc/dvfs.md, with their runs): every
row met at the fifteen crossed corners of `make corners` (at b4f8976, the design of
70efe2f; line_reg 1.56 % worst at fs_cold_wcs, loop_pm 59.6 deg at ff_cold_hi); the
start-up outside the row's two ramps at the locked corners, against the 12 us design
target: every ramp and dip within the 20 us bound, ramps of 3 to 30 us up to 19.21 us
(ss_hot, 10 us ramp), dips of AVDD to 0.3, 0.5 and 0.6 V for 20 us up to 19.63 us (ss_hot,
0.6 V); `make mc` (at b4f8976): Iout sigma/mean 3.55 % over 100 samples at tt, the test
copy 0.64 % worst at tt and ff_hot; DVFS steps on the model. Each file names the commit
it was made at; doc/design_review.rst (Y2, Y3) quotes more of their figures.

## Measured margins at tt (core extracted)

Run: the tt runs of iout and iq in the CI run above, read from their logs. IOUT at 0.55 V.

| margin | -40 C, 1.14 V | 27 C, 1.14 V | 27 C, 1.32 V | 125 C, 1.14 V |
|---|---|---|---|---|
| VB1 | 748 mV | 655 mV | 655 mV | 506 mV |
| V(NT) | 374 mV | 297 mV | 297 mV | 188 mV |
| V(D1) − V(VB2), the amplifier's systematic offset | −5.7 mV | −6.6 mV | −5.1 mV | −7.7 mV |
| VSD of M5 (AVDD − VB1) | 392 mV | 485 mV | 665 mV | 634 mV |
| V(VB2) − V(NR): M7's VSD over M4's | 300 mV | 184 mV | 185 mV | −14 mV |
| the amplifier's tail node | 433 mV | 384 mV | 391 mV | 317 mV |

Device margins over the kit's VDSsat come from benches/margins.sp, run on the schematic
by `make corners` (doc/corners.md).

Quiescent current by block, tt, 1.2 V, 27 C (iq deck; the delivered IOUT excluded, ATEST
off):

| block | Iq |
|---|---|
| dowref_core (the mirror branches; the bias and pair currents flow in them) | 52.27 uA |
| dowref_bias (draws nothing from AVDD itself) | 0 uA |
| dowref_amp (its tail and tail bias) | 1.52 uA |
| dowref_start | 0.50 uA |
| dowref_out (half unit, PO branch, the two cascode bias chains, the ATEST copy steered to VSS; the timers draw nothing once charged) | 25.21 uA |
| dowref_ctl | 1.1 nA |
| total (row iq, limit 90 uA) | 79.49 uA |
