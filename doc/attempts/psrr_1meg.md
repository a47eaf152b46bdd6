# psrr_1meg: attempts

Row (stretch, gates nothing): the relative rejection (dVDD/VDD)/(dIOUT/IOUT) at 1 MHz is
at least 40 dB at every corner, read by psrr (rej_1meg_db). Design targets beside it: no
dip under 20 dB from 1 kHz to 10 MHz, every binding row kept with the margin it had.

Start (clean-clone CI of commit eb96c27, core extracted): 7.13 dB at tt, 5.60 at ss_cold,
12.77 at ss_hot, 14.15 at ff_hot; the least from 1 kHz to 10 MHz 0.19 dB (ss_cold, 251 kHz).
The row has never been met; the paths and what each would have to reach are
below, then three attempts, each a whole design run through every row's bench at the four
corners, then why the row stays out of reach.

Rule for keeping an attempt: it meets the row, or raises the worst corner by 20 dB or
more (to 25.7 dB) with every binding row met and no row's margin shrunk by more than a
tenth. None of the first design's three passed it, and the first design kept the output
block of commit a22351e. The second design (below) keeps its attempt 4: 31.25 dB at its
worst corner (ss_cold), 25.7 dB over the first design, every binding row met and no
margin shrunk by more than a tenth (clean-clone CI of commit 03df809); the row stays
unmet.

## Budget at 1 MHz

40 dB at 1 MHz means dIOUT/IOUT at most 1 % of dVDD/VDD: a relative change of IOUT of at
most 8.3·10⁻³ for each volt of ripple at 1.2 V (8.8·10⁻³ /V at 1.14 V). No loop helps at 1 MHz
(crossover 300 to 370 kHz), so each path from AVDD to IOUT must be small on its own.
Small-signal figures of the copy XMCO at the operating point (hand runs: a transient to
40 us, then the operating point from its node voltages and ac 1 on AVDD, on the design of
commit 0b72de2 with the core extracted as signoff/dowref.toml runs it; the ATEST path has
changed since, IOUT's has not):

| corner | gm/I of the copy | gds/I of the copy | PG | PO | VCP | XO (copy's drain) | rejection |
|---|---|---|---|---|---|---|---|
| tt | 16.6 /V | 0.126 /V | -19.9 dB | -33.1 dB | -16.5 dB | -18.1 dB | 6.84 dB |
| ss_cold | 20.3 /V | 0.197 /V | -22.2 dB | -34.3 dB | -11.9 dB | -13.6 dB | 5.65 dB |

(each node's AC voltage to AVDD over AVDD's, i.e. how far its VSG misses AVDD's ripple)

| path | share today at ss_cold | what 40 dB at ss_cold needs of it |
|---|---|---|
| the copies' gate: PG (-22 dB, through XMH's half unit and the re-mirror XND:XNC) onto PO | 20.3/V × 0.019 × 1.14 = 0.45: alone 6.9 dB, the whole of today's figure | PO within -73 dB of AVDD (half the budget), 39 dB better than today |
| the copies' VSD, through the cascode gate VCP (VB hangs on PG through XMBT, XMBR) | 0.197/V × 0.21 × 1.14 = 0.047: alone 26.5 dB | XO within -39 dB of AVDD (a quarter) |
| the cascode's drain capacitance to AVDD (its bulk), straight into IOUT | with ideal gate filters 23.8 dB at 160u/0.5u | at most about 3 fF (20 nS at 1 MHz, a quarter) |
| the re-mirror's nd (XMH from PG into XND), the same path as the gate's | nd at -24 dB to VSS | enters only through PO |

Measured floor of the third path (hand AC runs at ss_cold, the same way, on the design
of commit 0b72de2 with attempt 2's filter nodes and ideal capacitors of 1 nF on them, so
that PO's filtered copy and VCP sit under -90 dB): cascode 160u/0.5u 23.8 dB, 40u/0.5u 37.8 dB, 24u/0.35u 43.7 dB (the
cascode bias diode XMBR at W 1.8u to keep the copies' margin). A PMOS cascode's drain
junction faces its n-well, which sits at AVDD; only the smallest cascode that keeps the
copies and cascodes 50 mV over VDSsat leaves room under 40 dB, and then 3.7 dB of it for
the other two paths together. The gate path must then reach about -76 dB, 42 dB below
today's PO, at 1 MHz.

## Three attempts on the first design

Each attempt is a patch on analog/dowref_out.spice of commit a22351e
(doc/attempts/psrr_1meg_a1.patch to _a3.patch). Run for each, and for the design as it
stands: `signoff sim signoff/dowref.toml BENCH -j 1 -D analog=COPY` for every bench that a
row reads (iout, linereg, startup, iq, pd, tcopy, psrr, loop, top, model; margins with
--schematic), at the row's own conditions, core extracted, 2026-12-25; COPY is analog/ of
a22351e with the patch applied. The design's own column is the same runs on a22351e,
equal to the clean-clone CI of eb96c27 wherever the two overlap. Capacitances are the
kit's: about 1.1 pF for a 10u/10u MOS capacitor (hand op at tt), 1.5 fF/um² for
cap_cmim.

Common to all three: IOUT's and ATEST's cascodes 24u/0.35u (2 fingers) instead of
160u/0.5u (16 fingers), for the drain capacitance (limit 1 below); their bias diodes
XMBR and XMBS narrowed from 3.35u to 1.8u, so the copies keep their VSD; IOUT's and
ATEST's copies take their gate from a filtered copy of PO (pof); XNC takes its gate
from a filtered copy of nd (ndf); VCP gets a MOS capacitor to AVDD behind XMSP.

1. One pole on each node: nd to ndf through an NMOS 0.5u/4u (gate on AVDD) with 5.5 pF
   of NMOS capacitor to VSS; PO to pof through a PMOS 1u/2u (gate on VSS) with 11 pF to
   AVDD; XMSP lengthened to 4u with 5.5 pF on VCP. About 2000 um² of MOS capacitor.
2. The same poles split and shortened, towards 200 to 300 kHz, to cut the lag: nd's
   resistor 0.5u/1u; PO through two PMOS 1u/1u, each followed by 5.5 pF; XMSP as it
   was (1u) with 1.1 pF on VCP. About 1600 um².
3. Attempt 1 with a second pole on pof: a PMOS 1u/2u and a MIM capacitor 60 x 60 um
   (5.4 pF, 3600 um², over other devices if drawn), towards the row. About 2000 um² of
   MOS capacitor and the MIM.

### Rejection (psrr, rej_1meg_db; transient and AC within 0.1 dB in every run)

| | tt | ss_cold | ss_hot | ff_hot | worst | least, 1 kHz to 10 MHz |
|---|---|---|---|---|---|---|
| design (a22351e) | 7.13 | 5.60 | 12.77 | 14.15 | 5.60 | 0.19 dB (ss_cold, 251 kHz) |
| attempt 1 | 30.91 | 27.87 | 33.44 | 33.13 | 27.87 | 6.10 dB (tt, 100 kHz) |
| attempt 2 | 29.15 | 28.35 | 34.24 | 31.94 | 28.35 | 4.50 dB (tt, 126 kHz) |
| attempt 3 | 33.10 | 26.48 | 33.17 | 31.09 | 26.48 | 8.15 dB (tt, 89 kHz) |

How far each gate node follows AVDD at 1 MHz, at ss_cold (dB, psrr's figures): PO -34.2
in the design, -41.9, -39.8 and -41.8 in the attempts (the copies' filtered gate pof is
not printed by the deck; hand runs at tt of the first cuts put it 14 to 18 dB under
PO); VCP -12.0, -47.3, -33.9, -47.3. All three raise the worst corner by more than 20 dB. At 1 kHz they lose 2
to 5 dB at tt and 1 to 3 dB at ss_cold (rej_1k_db 35.4 and 19.0 in the design), which
the smaller cascode's lower output resistance would explain; not measured apart.

### Cost on every row

| row (limit) | design | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| iout_range (6.5 to 14 uA) | 8.99 to 10.94 | 8.98 to 10.86 | 8.99 to 10.89 | 8.97 to 10.86 |
| mismatch_sigma (5 %) | 3.26 % | 3.31 % | 3.33 % | 3.30 % |
| line_reg (2 %) | 1.36 (ss_hot) | **1.80** (ff_hot) | 1.42 (ss_hot) | **1.83** (ff_hot) |
| startup, 1 us ramp (20 us): tt / ss_cold / ss_hot / ff_hot | 4.42 / 1.46 / 11.80 / 12.17 | 6.89 / 8.54 / **15.65** / 13.85 | 6.00 / 6.26 / **13.95** / 13.28 | 9.23 / 14.10 / **17.94** / 14.68 |
| restart after pd, ss_hot (model bench) | 14.08 | 17.64 | 16.13 | 19.54 |
| restart after fs, ss_hot (model bench) | 13.18 | 16.73 | 15.25 | 18.69 |
| iq (90 uA) | 79.35 | 79.27 | 79.28 | 79.26 |
| pd_current (200 nA) | 171.2 | 154.7 | 145.9 | 155.7 |
| test_copy (3 %) | 0.19 | 0.27 | 0.18 | 0.27 |
| test_copy_mismatch (3 %) | 0.39 | 0.40 | 0.72 | 0.65 |
| top_function (0), IOUT at the load of route (X6, 1 %) | 0; 0.21 to 0.59 % | **1**; 0.55 to 1.18 % | **1**; 0.79 to 1.68 % | **1**; 0.67 to 1.56 % |
| loop_pm (45 deg) | 64.8 | 64.8 | 64.8 | 64.8 |
| recovery from a dip to 0.3 / 0.6 V for 20 us, ss_hot (dip; X10, edge case) | 12.18 / **20.20** | 15.89 / **24.00** | 14.31 / **22.35** | 17.95 / **26.12** |
| the same at ff_hot | 14.35 / 18.85 | 15.94 / **20.58** | 15.38 / 20.01 | 16.77 / **21.41** |
| model_match (3 %) | 2.68 (ss_hot) | **5.35** | **3.99** | **7.52** |
| copy / cascode over VDSsat, worst (mV) | 53.5 (ss_cold) / 58.2 (ss_hot) | 39.5 / 50.4 | 50.6 / 50.5 | 39.5 / 50.4 |
| added area | | ~1900 um² | ~1500 um² | ~1900 um² and 3600 um² MIM |

Bold: a row missed or a limit approached. None of the three is kept:

- model_match fails in all three: the model carries no time constant of dowref_out,
  and the transistors' restart after power-down at ss_hot is 2.1 to 5.5 us slower (X3);
  attempt 2 comes closest at 3.99 %.
- top_function fails in all three: with the smaller cascodes and the filtered gates,
  the load of route from 00 moves IOUT by more than 1 % at tt and ss_cold, and at ff_hot
  too in attempts 2 and 3 (X6); not analysed further.
- The start-up keeps its limit but loses a quarter to three quarters of its margin at
  ss_hot (8.2 us): 3.9, 2.2 and 6.1 us; X4's warning, measured. The restart after power-
  down at ss_hot reaches 19.5 us in attempt 3, inside the 20 us that the edge case asks
  of a filter left in its power-down state.
- After a brown-out (AVDD to 0.6 V for 20 us), the attempts take 22.4 to 26.1 us at
  ss_hot, 2 to 6 us more than the design and over the 20 us that the edge case asks of a
  filter left in its state by a brown-out. The design itself takes 20.2 us
  there (make corners at a626f4c; dip, the design's column), already over X10's 12 us.
  Run for the attempts: `signoff sim benches/crossed.toml dip --corner ss_hot,ff_hot --at
  vdip=0.3,0.6 -D analog=COPY`.
- In attempts 1 and 3 the IOUT copy keeps 39.5 mV over VDSsat at ss_cold against 53.5,
  while the ATEST copy, whose gate chain has no filter, keeps 51 mV, and attempt 2
  (XMSP at 1u, 1.1 pF on VCP) keeps 50.6: the MOS capacitor on VCP leaking through XMSP
  at 4u (megohms at ss_cold) would explain it; not measured apart. The gate current of
  the copies themselves is small: 0.98 nA for both at ff_hot at their VSG of 0.30 V
  (hand op on the design of commit 0b72de2), so X5's 0.3 mV allows 300 kOhm in front of
  them. line_reg rises to 1.8 % at ff_hot in the same two attempts.
- Area: the filters add 1500 to 1900 um² of MOS capacitor, about 6 % of the drawn core's
  29,750 um² box, and attempt 3 a 3600 um² MIM capacitor.

The first runs of attempt 1, on the design before the ATEST copy was steered (commit
0b72de2, the ATEST copy off and in triode while the route is off, XMBR left at 3.35u),
read 29.18, 29.50, 32.75 and 32.15 dB at tt, ss_cold, ss_hot and ff_hot, within 2 dB of
the runs above.

## Why the row stays out of reach of the first design

Three limits, each measured above, stand between this output block and 40 dB at 1 MHz
with the rows kept.

1. The cascode's drain capacitance. IOUT's cascode has its n-well, and with it its drain
   junction, on AVDD; at 1 MHz that capacitance passes AVDD's ripple straight into the
   pin. With the gate nodes filtered ideally (1 nF on each), the rejection at ss_cold is
   23.8 dB with today's 160u/0.5u cascode, 37.8 dB at 40u/0.5u and 43.7 dB at 24u/0.35u.
   24u/0.35u is the smallest that still keeps copy and cascode about 50 mV over VDSsat
   (its VSG is larger, so its bias diode must narrow from 3.35u to 1.8u, and the
   cascode's margin at ss_hot falls from 59.7 to 52 to 54 mV); it leaves 3.7 dB for
   every other path together.
2. The lag of the filters. No loop helps at 1 MHz, so the gate path's attenuation must
   come from poles; N equal poles that give an attenuation A at f = 1 MHz have a total
   time constant of N·sqrt(A^(2/N) − 1)/(2πf), and IOUT enters its 5 % band that much
   later whenever its gate nodes are still moving. 40 dB needs the gate path about 42 dB
   under today's PO: 3.7 us with two poles, 2.4 us with three, 2.1 us with four, at the
   corner where the resistors are weakest. The start-up's worst is 12.2 us (ff_hot, 1 us
   ramp) against 20 us, and the X10 target is 12 us; a tenth of the margin is 0.8 us,
   which buys about 18 dB on the gate path with three poles at the slowest corner, short
   of the 20 dB that keeping an attempt asks for, let alone 42. MOS resistors make it
   worse: the same device is 2 to 4 times stronger at ff_hot and at -40 C than at ss_hot,
   so the poles that filter enough at tt and ss_cold lag most at ss_hot (attempt 1:
   ss_cold start 8.54 us against 1.46, ss_hot 15.65 against 11.80).
3. The model. model_match has 0.4 points left at ss_hot and the model carries no time
   constant of dowref_out; every attempt took it over 3 %. The design review's remedy
   (X3: the model computes the output's time constants from its drawn sizes) is the work
   that an attempt worth keeping would need; none was.

What would reach it is a different output block, not more filtering of this one: an
NMOS-side output (a sink, whose well is not AVDD), or a copy whose gate is driven from a
buffered node that follows AVDD by design (a replica biased from AVDD, not from PG), or a
core whose PG follows AVDD (the mirror's gate capacitance to AVDD already follows; C_PG,
from PG to D1, drags PG with D1, which moves 1.2 times AVDD; a capacitor from PG to AVDD
alone made the loop ring, F2). Each changes the core or the pins, beyond what this row's
three attempts were to try.

## Second design

The output block redrawn to remove the first design's three limits instead of trading
against them (architecture, "Supply rejection", second design; review findings Y1 to Y3
and Z1 to Z5). Common to its four attempts: the copies XMCO and XMCT and the diode XPO
in thick oxide (no gate current through the filter, X5); XND and XNC at W/L 1/4 and L 96u
for the room that the thick-oxide PO leaves (Z5, F30); the copies' gate PF a two-section
low-pass copy of PO, every capacitor on it AVDD-referred (MIM with its bottom plate on
AVDD, thick-oxide MOS capacitors; Z2); a bypass across the sections, closed from every
start and restart and opened by a timer charged from a copy of the bias current, with a
pre-charge at twice PO's current while it is closed (Z3, Z4); FS/FSB into dowref_out; VCP
and VBG low-passed onto MIM to AVDD (F31); cascodes 24u/0.35u with their wells on AVDD
(Z1); the start-up's sink in thick oxide (Y2, F36).

### The floors, measured before sizing (Z1)

doc/attempts/psrr_1meg_floor_table.md holds the runs (set-up patch
doc/attempts/psrr_1meg_floor.patch, on commit 2222f3f: ideal 1 nF capacitors to AVDD on
the copies' gate and both cascode gates). Two findings change the plan's split: 1 nF on
PO still left PO at -69.7 dB of AVDD at ss_cold, so the floors below hold PO at -110 dB
(100 nF); and at L 0.13u the cascode's low gain lets XO follow AVDD only within -26 to
-28 dB, so the copies' VSD path, not the drain's capacitance, sets the figure there.

| cascode (W/L) | floor at ss_cold, PO held | drain and VSD paths' share of 8.8·10⁻³ /V | cascode over VDSsat, ss_hot |
|---|---|---|---|
| 160u/0.5u (320, the first design) | 23.85 dB | 642 % | 58.2 mV |
| 112u/0.35u (320) | 27.2 dB | 436 % | 52.8 mV |
| 41.6u/0.13u (320) | 34.6 dB | 186 % | 8.3 mV |
| 24u/0.35u (69), kept | 43.1 dB (43.1 to 44.5 at the four corners) | 70 % | 46.6 mV (51.9 with XMBR at 1.8u) |
| 9u/0.13u (69) | 40.1 dB | 99 % | 5.0 mV |

Shares as the plan splits the budget (40 dB at ss_cold, 1.14 V: dIOUT/IOUT at most
8.8·10⁻³ per volt of ripple, paths added in magnitude): the plan gave the drain path 40 %,
the gate path 35 %, the VSD path 25 %. Measured, drain and VSD together take 70 % with
the best cascode, which leaves the gate path 30 %: the copies' VSG within about -78 dB
of AVDD's ripple at ss_cold (gm/I near 20 /V).

### Four attempts

Attempts 1 and 2 were run through every bench that a row reads at the four locked corners
(`signoff sim signoff/dowref.toml iout linereg startup iq pd tcopy psrr loop top
--samples 0 -D analog=COPY`, core extracted, 2026-12-25; margins with --schematic; model
at the four corners; the mismatch rows with `signoff sim ... iout tcopy --corner tt
--samples 30`), COPY being analog/ with the attempt. Attempts 3 and 4 are the design of a
commit, each run whole in a clean-clone CI run (`.ci/run`: `signoff run` on
signoff/dowref.toml and signoff/dowref_core.toml at the four corners, the mismatch rows
with 30 samples at tt, the faults).

1. PF's sections as NMOS alone (gate on AVDD, 4u and 1u), 60x60 um MIM (5.4 pF) with 2 pF
   of thick-oxide capacitor on PF; the pre-charge's sink at half XND's length and twice
   its W/L; thin-oxide timer inverters (doc/attempts/psrr_1meg_b1.patch, on a6c1915).
2. A PMOS (gate on VSS) beside each NMOS section, which conducts where PO sits high (F32),
   90x90 um MIM (12 pF), sections 2u and 0.5u; the sink at XND's W/L and a quarter of its
   area (F34); thick-oxide inverters (F33) (doc/attempts/psrr_1meg_b2.patch, on a6c1915).
3. Attempt 2 with 127x127 um MIM (24 pF, over other devices when drawn) and sections at
   1.4u and 0.35u: commit a6c1915 (doc/attempts/psrr_1meg_b3.patch on the kept design).
4. Attempt 2 with the copies at four times the area at the same W/L (480u/4u, 1920 um²
   each; PO's diode and the pre-charge diode with them): kept, analog/dowref_out.spice at
   commit 03df809.

| | tt | ss_cold | ss_hot | ff_hot | worst | PF against AVDD, ss_cold | filter's time constant, ss_hot |
|---|---|---|---|---|---|---|---|
| first design (a22351e) | 7.13 | 5.60 | 12.77 | 14.15 | 5.60 | (PO -34.2 dB) | |
| attempt 1 | 25.54 | 23.57 | 28.03 | 25.96 | 23.57 | -50.8 dB | 8.65 us (9.41 ff_hot) |
| attempt 2 | 30.05 | 27.58 | 32.84 | 30.94 | 27.58 | -54.3 dB | 5.65 us |
| attempt 3 | 35.32 | 32.16 | 37.61 | 36.18 | 32.16 | -58.3 dB | 6.70 us |
| attempt 4, kept | 33.90 | 31.25 | 35.22 | 33.73 | 31.25 | -57.3 dB | 7.60 us |

(rej_1meg_db, transient and AC within 0.03 dB in every run; the filter's time constant is
psrr's filter_tau_us, 1/(2π f) at the -3 dB point of (AVDD - PF)/(AVDD - PO). Attempt 3's
corners from signoff sim psrr on a copy of its design without the hold on ppd, its worst
the same 32.16 dB in its CI run; attempt 4's from its CI run.) At 1 kHz the second design
reads 32.3 dB at tt and 17.0 dB at ss_cold (35.4 and 19.0 on the first design); the least
from 1 kHz to 10 MHz 8.9 dB (ss_cold, 89 kHz; 0.19 dB on the first); the loss at 1 kHz
is not measured apart.

### Cost on every row

| row (limit) | first design | attempt 1 | attempt 2 | attempt 3 (CI of a6c1915) | attempt 4, kept (CI of 03df809) |
|---|---|---|---|---|---|
| iout_range (6.5 to 14 uA) | 8.99 to 10.94 | 9.11 to 10.98 | 9.11 to 10.98 | 9.11 to 10.98 | 9.14 to 11.01 |
| line_reg (2 %) | 1.36 (ss_hot) | 1.25 (ss_hot) | 1.27 (ss_hot) | 1.27 (ss_hot) | 1.26 (ss_hot) |
| mismatch_sigma (5 %) | 3.26 % | 3.22 % | not run | 3.23 % | 3.24 % |
| startup, 1 us ramp (20 us): tt / ss_cold / ss_hot / ff_hot | 4.42 / 1.46 / 11.80 / 12.17 | 7.39 / 11.15 / 11.88 / 7.52 | 6.44 / 8.79 / 12.07 / 7.18 | 6.70 / 8.96 / 12.74 / 7.40 | 6.58 / 11.95 / 12.43 / 7.45 |
| iq (90 uA) | 79.35 | 79.47 | 79.47 | 79.47 | 79.49 |
| pd_current (200 nA; 180 nA the design's own bound) | 171.2 | **184.3** | 149.1 | 151.1 | 151.1 |
| test_copy (3 %) | 0.19 | 0.17 | 0.17 | 0.17 | 0.17 |
| test_copy_mismatch (3 %, every sample) | 0.39 | **1.25** | not run (attempt 1's and 3's copies) | **1.24** | 0.60 |
| top_function (0), IOUT at the load of route (1 %) | 0; 0.21 to 0.59 % | 0; 0.016 to 0.035 % | 0; 0.008 to 0.019 % | 0 | 0; 0.023 to 0.062 % |
| loop_pm (45 deg) | 64.8 | 64.8 | 64.8 | 64.8 | 64.8 |
| model_match (3 %) | 2.68 (ss_hot) | 2.32 (ss_hot) | 2.46 (ss_hot) | 2.69 (ss_hot) | 2.38 (ss_hot) |
| bypass opens (1 us ramp), tt / ss_hot | | 14.9 / 20.1 us | 14.3 / 19.2 us | 14.3 / 19.2 us | 14.3 / 19.2 us |

Runs: attempt 2's figures from signoff sim iout, linereg, tcopy, iq, pd, loop, psrr and
top on commit 57e8c8e (before the capacitor on ya and the hold on ppd), startup on the
same design with the quarter-area sink, model with both; attempt 3's startup corners from
its signoff sim run, its worst (12.74 us) from its CI run.

Keeping rule: raise the worst corner by 20 dB or more with every binding row met and no
row's margin shrunk by more than a tenth. Attempt 1 raises it by 18.0 dB and takes
pd_current's margin from 28.8 to 15.7 nA and test_copy_mismatch's from 2.61 to 1.75 %:
not kept. Attempt 2 passes the rule on its
benches, but its mismatch rows were not run, and it shares attempt 3's copies. Attempt 3
raises the worst corner by 26.6 dB, but its CI run found one sample of 30 with ATEST 1.24
% off IOUT (0.39 % on the first design): test_copy_mismatch's margin shrank by a third,
from the thick-oxide copies' mismatch at the first design's area (480 um²). Attempt 4
raises the worst corner by 25.7 dB (5.60 to 31.25) and keeps every margin within a tenth:
the start's 7.83 us becomes 7.57, test_copy_mismatch's 2.61 % becomes 2.40, iout_range's
3.06 uA below the upper limit becomes 2.99; line_reg, pd_current and model_match gain.
It is kept. Its timers were then resized (F40, F41; commit 8cf97fc), which leaves the
rejection as it was and moves the start; a reset of the timers through dips (F42) was
tried and taken back. The README quotes the CI run of 8cf97fc, the design as it stands.

### Why the row stays out of reach

Above the filter's poles PF is a capacitive divider (Z2): its ripple against AVDD is its
capacitance to nodes that do not follow AVDD over its whole capacitance. PF's wiring
estimate alone is 15 fF to VSS (kept so, as the plan asks), and the measured ripple falls
as the capacitance on PF grows: -50.8, -54.3, -58.3 and -57.3 dB at ss_cold with about
7, 14 and 26 pF (attempts 1 to 3) and 12 pF of MIM beside four times the copies' gates
(attempt 4), close to 20·log of the ratio. The floors leave the gate path 30 % of the budget, about
-78 dB at ss_cold, which asks about 120 pF on PF for the wiring alone: a MIM near 280 x
280 um, 2.6 times the drawn core's box, with its time constant (and the decks' windows,
the start's margin) growing with it. Shielding PF's route with AVDD, which the plan left
to the drawing, would lower the 15 fF and is the one lever left inside this block; the
drain and VSD paths' 70 % at the best cascode leave little room even then.
