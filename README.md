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

Status: the whole circuit is built as transistors with the controller as RTL; all six
analog cells (the core, bias, amplifier, start-up, output block and level shifters) are
drawn, each passes DRC and LVS and runs extracted in every deck of the sign-off, with the
wiring between them taken from the drawn macro's extraction. Each cell also has its own
configuration with one row on that cell, and the macro, the six cells placed and wired
(layout/dowref.py), is extracted whole in its own. The views a die takes (the macro's
LEF abstract and GDS, a Verilog stub with the model behind the same ports, an xschem
symbol, the controller's routed GDS) are built by `make views`. A real-number model is
fitted on block runs and held to the whole circuit at every corner; the controller has
its own bench and reset test and goes through the stock OpenROAD flow. signoff/pending,
which CI prints, lists the stretch row that is not met (seven attempts recorded in
doc/attempts/psrr_1meg.md, over two designs of the output block), two rows on the kit's
DRC deck and two on signoff's extraction.

## Block diagram

```
 AVDD ──┬─────────────────┬──────────────────┬──────────────────┬──────────────┐
        │                 │                  │                  │              │
  dowref_start       dowref_amp         dowref_core         dowref_out     dowref_ctl ── DVDD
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
| analog/dowref.spice, analog/dowref_cells.spice | the analog top, the six cells wired: dowref, the macro's schematic, and dowref_est, the same with the wiring between the cells, which the decks simulate |
| analog/dowref_wires.spice, analog/wires.py | the wiring capacitance on the nets between the cells, written by analog/wires.py from the macro's extraction less the cells' own (`make wires`) |
| layout/dowref.py | the macro: the six drawn cells placed, the AVDD and VSS rings, the straps and spines, the routes between the cells, the pins on Metal3 at the bottom edge |
| layout/dowref_core.py, layout/dowref_amp.py, layout/dowref_bias.py, layout/dowref_start.py, layout/dowref_out.py, layout/dowref_ctl.py | the six drawn cells, one klayout.db script each (the kit's npn13G2 cell and PCells) |
| layout/prims.py | the drawing primitives that the six scripts share: box, via, label, contacts, a contacted MOS unit, a single finger with its gate contact, a supply rail, the kit's cells, the GDS and PNG writers |
| layout/rules.py | the project's own measure of LU.b and the wide-metal spacing, which the kit's deck misses in part; tests in tests/test_rules.py |
| rtl/dowref_tmode.sv, rtl/dowref_tmode_cosim.sv | the test controller and its d_cosim wrapper |
| tb/dowref_tmode_tb.sv, tb/dowref_tmode_reset_tb.sv | the controller's self-checking bench with the model, and its reset test (Icarus) |
| model/dowref_rnm.sv, tb/dowref_rnm_tb.sv | the real-number model, and the bench that plays a supply and mode sequence into it |
| model/dowref.sv, tb/dowref_tb.sv | the model behind the macro's own eight ports (the stub's), with the DVDD sense; its self-checking bench, placed as a die's netlist places the stub (Icarus and Verilator) |
| layout/views.py, flow/views.mk | the views a die takes, built and never committed: the macro's LEF abstract, Verilog stub, xschem symbol and pin table; the controller's routed GDS; tests in tests/test_views.py with tests/cases/dowref_sym.sch |
| benches/model.py | the sign-off bench model: the fit on block runs and the comparison with the whole circuit |
| model/dvfs.py | `make model`: DVFS supply sequences on the model, doc/dvfs.md and Figure 5 |
| flow/config.mk, flow/dowref_tmode.sdc, flow/run.sh, flow/*.tcl | the controller through the stock OpenROAD flow, the sign-off bench flow |
| doc/plots.py, doc/datasheet.py | Figures 1 to 3 and 6; the datasheet's characteristics table from a sign-off run |
| benches/*.sp | plain ngspice decks: one a row (iout, linereg, startup, iq, pd, tcopy, psrr, loop, top), core for the drawn core's row, margins (device margins, schematic only), blk_ctl and blk_tmode block decks; the mode pins come from the kit's sg13g2_buf_1 on DVDD |
| benches/crossed.toml | the crossed corners of `make corners` |
| signoff/dowref.toml | the whole circuit's sign-off, all six cells extracted; includes the project's equal copy of its locked limits |
| signoff/dowref_macro.toml | the macro's sign-off (kind analog): DRC, LVS and extraction of the whole, its LEF, the committed wiring estimate against the one rebuilt, and its locked row macro_iout; benches/macro.sp, and benches/macro_psrr.sp for the datasheet's rejection curve |
| signoff/dowref_core.toml, dowref_amp.toml, dowref_bias.toml, dowref_start.toml, dowref_out.toml, dowref_ctl.toml | each drawn cell's own sign-off (kind analog): DRC, LVS, extraction and its one locked row, with the cell extracted and the other five schematic (the amplifier's: all six extracted, as its row asks) |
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
- ngspice 45 with its d_cosim Icarus shim (ivlng.so), Icarus Verilog 13, Verilator 5 and
  xschem 3.4 (the model behind the macro's ports, the symbol's test), the IHP SG13G2
  kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME with Yosys, OpenROAD and
  KLayout, Python with the klayout module (PYTHON_EXE), GNU make, python3 with NumPy;
  matplotlib for the figures (`make model`, `make plots` install it in build/).

## Set-up commands

```
make typ      # the rows' benches at tt (pd at ff_hot), then a table
make test     # the tests: build (the controller, the six drawn cells and their rule
              # check), the rule script's tests, psrr read on stand-ins of known
              # rejection, the views' tests and the model's bench behind the macro's
              # ports, then `signoff run` whole on each configuration
make layout   # build/gds/CELL.gds for the six cells and the macro, redrawn when a script or
              # a placed cell changes; doc/dowref_core_layout.png, doc/dowref_layout.png
              # and build/png/CELL.png; the rule check on each
make lvs      # signoff's LVS of each drawn cell and the macro;  make pex: their extractions
make wires    # analog/dowref_wires.spice from the macro's extraction
make corners  # the crossed corners, recorded in doc/corners.md (not gated)
make mc       # mismatch at every locked corner and by block, recorded in doc/mc.md
make model    # DVFS sequences on the model against 300 us of transistors (a step and its droop), doc/dvfs.md
make tmode    # the controller's bench and reset test in Icarus, and its d_cosim deck
make plots    # Figures 1 to 3 and 6 of the datasheet from signoff sim runs
make datasheet RUN="..."   # the datasheet's characteristics from build/signoff
make views    # build/views/: the macro's GDS with dowref.lef, dowref.v, dowref.sym and
              # pins.md; dowref_tmode.gds from the flow (run again when its inputs change)
make datasheet-pins        # build/views/pins.md into the datasheet's pin section
```

`.ci/run` installs what is missing, runs `make test` with an empty HOME, prints
signoff/pending and fails on SIGNOFF FAIL or ERROR. While working, one bench at one
corner: `signoff sim signoff/dowref.toml BENCH --corner tt`.

## Results

Run: clean-clone CI of commit 1be44c8, 2026-12-26 (`.ci/run` with an empty HOME: `make
test`, then `signoff run` on the eight configurations at tt, ss_cold, ss_hot and ff_hot,
signoff/dowref.toml beside the other seven; 17 min 18 s on 8 cores, none of them busy
with other runs). Every configuration ends **SIGNOFF PASS**: dowref.toml with 15 of 15
rows met, the stretch row printed and not met, and the faults C1, C2 and D1 caught;
dowref_macro.toml with DRC 0, LVS match, its LEF true of the GDS, the committed wiring
estimate equal to the one rebuilt, macro_iout met and the faults V1 and W1 caught; each
cell's own configuration with DRC 0, LVS match, its row met, and dowref_core.toml's fault
L1 caught. In every analog row of dowref.toml the six cells are Magic's extraction of
their drawings inside the schematic top, with the wiring between them that
analog/wires.py takes from the macro's extraction (signoff's table labels such a row "met
on the schematic", since the mode pins' kit buffers in the decks are schematic). The
datasheet's characteristics table is written from this run. The last column holds the
same row in the clean-clone CI run of f44c0b8 (the six cells extracted, the wiring between
them the floorplan's estimate): every margin moved by less than a tenth, and model_match
fell from 2.11 to 1.40 % with the model's new supply term (F56).

| row | limit | figure | where | status | CI of f44c0b8 |
|---|---|---|---|---|---|
| iout_range | 6.5 to 14 uA | 9.14 to 11.00 uA | least at ss_hot, -40 C, 1.32 V | met | 9.14 to 11.00 |
| line_reg | ≤ 2 % | 1.28 % worst (tt 0.42, ss_cold 0.08, ff_hot 1.26) | ss_hot | met | 1.28 |
| mismatch_sigma | ≤ 5 % | 3.29 % | tt, 30 samples | met | 3.29 |
| startup | ≤ 20 us | 12.62 us worst (1 us ramps: tt 6.40, ss_cold 12.32, ff_hot 7.01; 100 us ramps 0) | ss_hot, 1 us ramp | met | 12.66 |
| iq | ≤ 90 uA | 79.44 uA (the ATEST copy's 10 uA steered to VSS while the route is off, F23) | tt, 1.2 V, 27 C | met | 79.44 |
| pd_current | ≤ 200 nA | 150.6 nA | ff_hot, 125 C | met | 150.6 |
| test_copy | ≤ 3 % | 0.17 % worst | ff_hot, ATEST 0.7 V | met | 0.17 |
| test_copy_mismatch | ≤ 3 % every sample | 0.61 % worst | tt, 30 samples, ATEST 0.7 V | met | 0.61 |
| top_function | 0 mode errors | 0 | every corner | met | 0 |
| loop_pm | ≥ 45 deg | 65.4 deg worst (tt 72.9, ss_cold 78.9, ff_hot 79.8) | ss_hot | met | 65.3 |
| model_match | ≤ 3 % | 1.40 % worst (tt 0.46, ss_cold 0.47, ff_hot 1.07) | ss_hot, 20 us after a restart | met | 2.11 |
| tmode_bench | 0 failed checks | 0 | once | met | 0 |
| tmode_reset | 0 unknown outputs | 0 | once | met | 0 |
| flow_violations | 0 | 0 (routing, antenna, the platform's KLayout DRC without whole-chip density) | once | met | 0 |
| flow_slack | ≥ 0 ns | 0.120 ns (fast hold; setup 9.64 ns at slow) | slow and fast, 5 % derate | met | 0.120 |
| psrr_1meg (stretch) | ≥ 40 dB | 30.40 dB worst (tt 32.90, ss_cold 32.19, ss_hot 31.71) | ff_hot | not met (pending; seven attempts in doc/attempts/psrr_1meg.md) | 30.40 |

The macro, same run (signoff/dowref_macro.toml, the whole analog extracted flat, 328
devices, 5000 fF of wiring, 404.0 x 274.0 um): macro_iout 9.14 to 11.00 uA at the four
corners, -40, 27 and 125 C, 1.14 and 1.32 V, least at ss_hot, -40 C, 1.32 V. At each of
its 24 points it lies within 0.026 % of iout_range at the same point (the same at -40 and
27 C; 0.021 to 0.026 % higher at 125 C), against the 1 % that the macro's issue allows.

Each cell's own configuration, same run: the cell extracted and the other five schematic
(dowref_amp's: all six extracted, as its row asks), at the four corners.

| configuration | row | limit | figure | DRC, LVS | wiring extracted | size |
|---|---|---|---|---|---|---|
| dowref_core.toml | core_iout | 6.5 to 14 uA | 9.19 to 10.43 uA | 0, 156 devices | 771 fF | 208.6 x 142.6 um |
| dowref_bias.toml | bias_iout | 6.5 to 14 uA | 9.19 to 10.43 uA | 0, 14 devices | 447 fF | 95.1 x 69.3 um |
| dowref_amp.toml | amp_loop_pm | ≥ 45 deg | 65.4 deg worst (ss_hot) | 0, 10 devices | 80 fF | 39.5 x 26.4 um |
| dowref_start.toml | start_startup | ≤ 20 us | 12.15 us worst (ss_hot, 1 us ramp) | 0, 14 devices | 44 fF | 32.1 x 16.8 um |
| dowref_out.toml | out_test_copy | ≤ 3 % | 0.17 % worst (ff_hot, ATEST 0.7 V) | 0, 92 devices | 3115 fF | 156.6 x 204.8 um |
| dowref_ctl.toml | ctl_top_function | 0 | 0 | 0, 42 devices | 71 fF | 47.0 x 16.6 um |

Faults, same run: C1 (dowref_amp's PG pull-up on FSB, in its schematic and its layout
script) caught by pd_current, 1150.0 nA; C2 (dowref_out's PO diode 264u instead of 240u,
in both) caught by model_match, 10.2 to 11.5 % at the four corners; D1 (the controller's
reset synchroniser one stage short) caught by tmode_bench, 12 failed checks; L1 (the
pair's gate bars on VB2) caught by LVS; V1 (the LEF's IOUT pin on Metal4) caught by the
lef check; W1 (the shifters moved 20 um in the macro, the wiring estimate not written
again) caught by the rebuilt check.

The output block's bypass, same run (psrr, 1 us ramp): it opens at 22.7 us at tt, 23.8
at ss_cold, 29.7 at ss_hot and 28.2 at ff_hot; the filter's time constant is 2.7, 2.0,
7.7 and 5.7 us; PF follows AVDD's ripple at 1 MHz within -57.1 dB at ss_cold, and VCP
within -34.0 dB at tt and -34.5 dB at ff_hot (the drawn block's couplings on VCP were not
analysed). On the macro's own extraction the rejection at 1 MHz reads 17.9 dB at tt with
signoff's extraction, which gives PF's shorted NMOS dummy PF's Metal1 area as a junction to
VSS, and 32.87 dB with that one junction at its drawn size (F55; Figure 6 draws both at
the four corners).

Recorded, not gated, and not rerun since the output block was drawn (doc/corners.md,
doc/mc.md, with their runs, all with the core alone extracted): every row met at the
fifteen crossed corners of `make corners` (at b4f8976, the design of 70efe2f; line_reg
1.56 % worst at fs_cold_wcs, loop_pm 59.6 deg at ff_cold_hi); the start-up outside the
row's two ramps at the locked corners, against the 12 us design target: ramps of 3 to
30 us up to 19.21 us (ss_hot, 10 us ramp), dips of AVDD to 0.3, 0.5 and 0.6 V for 20 us up
to 19.63 us (ss_hot, 0.6 V); dips to 0.7 and 0.8 V for 20 us, which do not trip the dip
reset, return later than 20 us at ss_hot with the macro extracted (hand runs on the design
of 5deb7e6); `make mc` (at b4f8976): Iout sigma/mean 3.55 % over 100 samples at tt, the
test copy 0.64 % worst at tt and ff_hot. DVFS steps on the model against the transistors:
doc/dvfs.md (make model at 8c33637). Each file names the commit it was made at;
doc/design_review.rst (Y2, Y3) quotes more of their figures.

## Measured margins at tt

Run: the tt runs of iout and iq in the CI run of 1be44c8 above, read from their logs.
IOUT at 0.55 V.

| margin | -40 C, 1.14 V | 27 C, 1.14 V | 27 C, 1.32 V | 125 C, 1.14 V |
|---|---|---|---|---|
| VB1 | 748 mV | 655 mV | 655 mV | 506 mV |
| V(NT) | 374 mV | 297 mV | 297 mV | 188 mV |
| V(D1) − V(VB2), the amplifier's systematic offset | −5.2 mV | −6.7 mV | −5.5 mV | −8.4 mV |
| VSD of M5 (AVDD − VB1) | 392 mV | 485 mV | 665 mV | 634 mV |
| V(VB2) − V(NR): M7's VSD over M4's | 300 mV | 184 mV | 185 mV | −14 mV |
| the amplifier's tail node | 420 mV | 371 mV | 378 mV | 304 mV |

Device margins over the kit's VDSsat come from benches/margins.sp, run on the schematic
by `make corners` (doc/corners.md).

Quiescent current by block, tt, 1.2 V, 27 C (iq deck; the delivered IOUT excluded, ATEST
off):

| block | Iq |
|---|---|
| dowref_core (the mirror branches; the bias and pair currents flow in them) | 52.25 uA |
| dowref_bias (draws nothing from AVDD itself) | 0 uA |
| dowref_amp (its tail and tail bias) | 1.50 uA |
| dowref_start | 0.50 uA |
| dowref_out (half unit, PO branch, the two cascode bias chains, the ATEST copy steered to VSS; the timers draw nothing once charged) | 25.19 uA |
| dowref_ctl | 1.1 nA |
| total (row iq, limit 90 uA) | 79.44 uA |
