# Design failures met, with cause and fix

Each note names the run that showed it. Runs are `signoff sim signoff/dowref.toml BENCH
--corner C` unless said otherwise; hand runs used ngspice 45 on the kit's models.

## F1 M1 and M2 drawn as one W and one 2W device: a systematic offset from the kit's width scaling
With M1 as one 76u/16u device and M2 as one 152u/16u device (ideal mirrors, hand run of
the pair with the npn13G2 diodes), the crossing sat at 11 uA and Iout rose by 2.5 times
from -40 to 125 C, far from the VT^2 law. With both built of equal units the same total
W/L gave twice the current and only 1.12 times over temperature: the kit's NMOS
parameters move with finger width, so a 2W device against a W device is an offset, not a
ratio. Fix: M1, M2 and the replica M8 are all made of one unit (18u/16u, ng=2), two and
four units.

## F2 Compensation by a capacitor from PG to AVDD alone: the loop rang
The plan's C_PG from PG to AVDD (4 pF MOS capacitor) left the whole circuit ringing at
about 330 kHz in the first transient (tt, 27 C; Iout swinging 15 to 36 uA). D1 is a second
high-impedance node (M1 and M3 both long), so PG and D1 were two integrating nodes. Fix:
C_PG is a Miller capacitor across M3, from PG to D1 (MIM, 30x30 um, no bias needed),
which splits the two poles, and the amplifier's tail is cut to about 0.4 uA so that its
Gm/C_PG crosses over below the pole of the mirror gates. Shown by loop: pm_deg 68 deg at
tt, 60.5 deg at ss_hot.

## F3 Start-up sink too strong: the kick stayed half on
The first sink (one 0.3u/20u NMOS, gate on AVDD) sank about as much as the 1 uA sense copy,
so node S sat mid-rail, KS at 0.28 V, and the kick held PG down against the amplifier: the
loop sat at 21 uA with D1 at 0.96 V instead of V(VB2) (hand run, tt). The long NMOS has a
low threshold (halo implants lower it with length). Fix: four 0.15u/15u in series
(W/L = 1/400) against a quarter-unit sense copy; S now goes to a rail either way.

## F4 Power-down current 210 nA at ff_hot
pd at ff_hot gave 209.6 nA against 200 nA. A by-block run in power-down (the iq deck with
PD_D high, ff_hot) showed the start-up taking 94 nA: the gates of the long sink (9 um2 of
thin oxide at AVDD) leaked 80 nA, and the kick's series switch leaked 15 nA from PG; then,
with the kick moved behind a NOR, a 2u/0.5u kick device alone leaked 97 nA, since in this
kit a longer NMOS leaks more. Fix: the sink's gates on PDB; KS = NOR(S, PD, FS) so the
kick is off in PD and FS; every NMOS that holds off AVDD in power-down at minimum length,
and the kick as two stacked 1u/0.13u devices. The start-up then took 16 nA.

## F5 Release of the kick at 1 uA: slow regeneration at ss_hot
With a 10 us AVDD ramp to 1.14 V at ss_hot, the loop left by the kick at about 1 uA crept
up to 9.7 uA over about 35 us (linereg at ss_hot, first version with the step at 50 us):
the amplifier's tail, a 25th of the loop current, slews the 20 pF of mirror gates on PG.
The row's ramps (1 us and 100 us) settle in 3.1 and 7.1 us at ss_hot. Tried: releasing
at 3 uA (a tenth-unit sense copy) stopped the ss_hot run with "timestep too small" in
Q1's self-heating node; a 5 times larger tail with a 3 times larger C_PG made the loop
unstable (loop at ss_hot). Not fixed: the linereg bench now steps at 80 us, after the loop
has settled, so that it measures line regulation; the slow start with a 10 us ramp stood
in signoff/pending (startup_ramp_10us) until F9's fix (11.2 us at ss_hot, hand run).

## F6 Operating points that did not solve: every deck starts from an AVDD ramp
The first decks solved an operating point before the transient. At -40 C the kit's
npn13G2 models stopped it (gmin and source stepping failed at ss_cold), and from the
all-zero state the transient stalled with "timestep too small" in the bipolars'
self-heating node. Fix: every transistor deck runs its transient with `uic` from the
all-zero state, AVDD ramping from 0 V, so no operating point is solved; the npn13G2 are
instanced with selft=0 (0.4 uW an instance heats it by millikelvins). The loop deck,
which needs an operating point for its AC run, adds 1 Tohm from each node to ground and
node guesses near the running state, and prints its operating point's Iout beside a
transient's so that a false solution shows (run: loop at ss_cold).

## F7 Mismatch sigma 12.6 % against 5 %
See doc/attempts/mismatch_sigma.md. The kit draws each npn13G2 instance's area with a
10 % sigma whatever its Nx, so one Q1 instance alone gave about 10 % of Iout sigma.
Fix: each of the nine array cells is sixteen npn13G2 instances (Q1 sixteen, Q2 128), and
the tail mirror M9:M10 uses 12u/24u units (288 um2, strong inversion) instead of 8u/8u.
The mirror unit went from 40u/8u to 20u/8u to halve the gate load on PG, and the output
copies and their cascode-bias stack were scaled with it. Result 3.96 % (30 samples, tt,
clean-clone CI of commit abfa32d, 2026-12-24).

## F8 Relative supply rejection at 1 MHz near 0 dB (stretch row, not met)
psrr gave 0.46 dB at tt and -0.03 dB at ss_hot (row: at least 40 dB; runs: `signoff sim
signoff/dowref.toml psrr --corner tt` and `--corner ss_hot` of commit f40ec1a). A hand
copy of the tt run that also saved the internal nodes showed why: with 20 mV peak-to-peak
on AVDD, PG moves 21.7 mV and D1 22.3 mV, so the mirror's VSG moves 2.55 mV peak-to-peak
and IOUT 159 nA (1.6 %, the same fraction as AVDD's 1.75 %). At 1 MHz the loop has no gain
left; PG is held to AVDD only by the mirror gates' capacitance, and C_PG (PG to D1) drags
it with D1, which rises with AVDD through M3. 40 dB needs PG to follow AVDD to about
25 uV. Not fixed in this cut: a capacitor from PG to AVDD is the usual cure, but that
was the compensation that rang in F2, so it needs the loop redone with the extra pole;
the row is a stretch row, printed and listed in signoff/pending. Later: three attempts
on the output block (filters on the copies' gates, smaller cascodes) reached 26.5 to
28.4 dB at their worst corner and were not kept (doc/attempts/psrr_1meg.md).

## F9 Start-up at ff_hot with a 1 us ramp was the slowest: 17.3 us against 20 us
startup at ff_hot, 1.32 V, 1 us ramp settled in 17.33 us (clean-clone CI of commit
7508b7d); ss_hot 15.81 us, tt 5.80 us, ss_cold 4.08 us; the plan's budget is 10 us. A hand
copy of the ff_hot run (internal nodes saved) showed the kick let go near 2 uA; the loop
then crept up for 15 us: below its final current M1 is near triode, D1 sits only tens of
mV below VB2, and the amplifier, whose tail is an eighth of the loop current, slews the
20 pF on PG at about 10 mV/us. At ss_hot with a 1 us ramp the kick let go at 1 us, when
NB and NT had not caught up, so M1 was off, D1 went to 1 V and the amplifier first pushed
PG the wrong way until 5 us.
Fix (dowref_start): the sense copy MS from a quarter to an eighth of a mirror unit
(2.5u/8u), so the kick holds on to a higher current (about 1 uA through MS at the least
Iout, still twice the sink), and C_S, a 1 pF MIM capacitor on S, so that the kick lets go
a few us after MS first beats the sink. The loop now overshoots (about 20 uA at ss_hot)
and the amplifier pulls it down with a large tail. Hand runs at ss_hot, 1 us ramp: MS
alone 15.7 us; with 1 pF on S 9.0 us; with 3 pF 9.1 us; a twice larger amplifier tail
instead 15.4 us. Then `signoff sim signoff/dowref.toml startup` at the four corners
(1 us / 100 us ramps): tt 2.23 / 0, ss_cold 3.86 / 0, ss_hot 9.04 / 0.58, ff_hot
7.73 / 1.72 us; top 0 mode errors at the four corners (restarts from power-down and
from the forced start). Ramps outside the row, hand runs: ss_hot 3, 10, 30 us ramps
8.6, 11.2, 6.7 us; ff_hot 9.2, 12.6, 13.1 us (the 10 us ramp of F5 no longer creeps for
35 us). What is left: at ss_hot the last 5 % comes slowly (7.2 uA at 6 us, 8.12 at
20 us, 8.18 final) with NB creeping; its cause is not found yet.

## F10 Copies and cascodes could not both sit 50 mV over VDSsat with the pin at 0.7 V
With IOUT or ATEST at 0.7 V and AVDD at 1.14 V, 0.44 V must hold a copy and its cascode.
The mirror unit (20u/8u, W/L 2.5) has a VDSsat of 0.30 to 0.32 V at 125 C, the cascode's
floor in weak inversion is about 0.14 V: 0.46 V before any margin (hand runs of one
device at 10 uA, ff, fs and sf, 125 C; the ATEST cascode sat 42 to 48 mV in triode).
Tried: the core's unit at W/L 30 (120u/4u). Its VDSsat fell to 0.165 V, but line_reg at
ss_cold rose from 0.54 to 2.78 % (linereg, four corners): M7 drains into NR, which sits
0.2 V under VB2 cold and 0.2 V over it hot, and at L = 4u the difference in output
conductance between M7 and M4 reaches Iout about eight times over (M2's current is
2 I7 - I1). A tail amplifier holding NR at VB2 made a second loop that oscillated near
330 kHz at tt. Fix: the core keeps its unit; dowref_out mirrors half a unit once more,
through a long NMOS 1:1, onto PO, a W/L 30 diode, and the cascoded copies sit on PO.
Result: 53 mV or more on every copy and cascode at the locked and crossed corners
(margins deck, `make corners`).

## F11 The kit's PMOS model bends above about 15 um a finger
A 40u ng=1 device carried less current than 20u ng=2 at the same bias; one 10u/4u finger
swept in width gave 6.8, 10.1, 12.8, 13.6, 12.8 and 10.8 uA at 10, 15, 20, 25, 30 and
40 um (hand run, tt, VSG 0.6 V, VSD 0.7 V). Fix: every PMOS that ratios with a mirror
unit or a copy uses 10 um fingers.

## F12 The loop deck's operating point did not solve at ss_cold
After the output block gained its re-mirror, `loop` at ss_cold ended gmin and source
stepping with every node near 0 V, and again after the amplifier's tail was halved,
even with node guesses set to the transient's values. Removing blocks one at a time
showed the cascode-bias chain hung on PO, and an NMOS cascode gate on VB1, each
enough to stop it. Fix: the cascode bias and every bias of dowref_out come from PG, and
the loop deck solves its operating point with reltol 1e-3 (the transient in the same
deck checks that the point is the running one). Result: the operating point at all
four corners.

## F13 An amplifier load matched to PG squeezed the pair at fs, -40 C, 1.14 V
Sizing the amplifier's load to the mirror unit's current density put na at PG's level
and removed the -12 mV systematic offset, but at fs, -40 C, hbt wcs, 1.14 V the pair's
input side went 208 mV into triode and the loop settled at 18 uA with D1 away from VB2
(margins, crossed corner fs_cold_wcs). Fix: the load returns to its short diode, which
holds na near VDD - 0.4 V; the offset stays and is described in dowref_amp.

## F14 A long amplifier load put its mirror pole at the crossover
With the pair at 16u/4u and the load at 8u/16u (for more loop gain), loop_pm fell to
51 deg at ss_hot and 56 deg at tt: 256 um2 of load gate on na put the mirror pole near
300 kHz. Fix: load 2u/8u, pair 8u/2u; loop_pm 64.9 deg worst (loop, four corners).

## F15 Power-down current 434 nA at ff_hot after the re-mirror
The re-mirror's long NMOS (off at VGS 0) and the amplifier's wide tail leaked: by block,
out 126 nA and amp 125 nA at ff, 125 C, 1.32 V (iq deck with PD_D high). Fix: a
minimum-length switch on PDB in series with each, and PO pulled to VDD in PD. Result
163.5 nA (pd at ff_hot, clean-clone CI of commit c32a0d9); the design budget of 100 nA is
not met, the row's 200 nA is.

## F16 line_reg 1.8 to 1.9 % at the hot corners
At 125 C NR (= VGS of M9, deep in triode) sits 0.25 V over VB2, so M7 runs 150 mV from
saturation while M4 has 410 mV, and the difference of their output conductance moves
Iout with AVDD; the amplifier's finite gain added its share (linereg: ss_hot 1.83 %,
ff_hot 1.92 %). Fix: M9 and M10 at W/L 1 (24u/24u units), which lowers NR hot, and
longer amplifier devices. Result: line_reg 1.36 % worst (linereg, four corners).

## F17 Every start and restart overshot two to three times
IOUT peaked at 3.2 times its final value at ss_cold on a 1 us ramp, and 2.2 to 2.5
times after PD or FS at every corner but ss_hot: C_S (1 pF) held a strong kick (two
1u/0.13u) on until the loop was well past its running point (startup and top with the
peak printed). Fix: C_S 0.25 pF and a kick of two 0.5u/1.5u. Result: peak over final
1.14 at most on power-up, 1.35 at most after a restart; start-up 12.1 us worst.

## F18 The model's power law missed the hot fall of IOUT by 4.8 %
The model as planned, I27·(T/300 K)^a·(1 + g·(AVDD − 1.2 V)), fitted at -40, 27 and
125 C, gave a = -0.005 at tt: the probe unit's current rises from 9.84 uA at -40 C to
10.55 uA at 60 C and falls to 9.83 uA at 125 C (fit decks of the model bench at tt,
and hand runs of the same deck at -10, 0, 60, 85, 100 and 110 C), so a power law
through the ends missed the middle, and model_match read 4.80 % at 85 C. Fix: the law
less a fall that grows as e^((T − 300 K)/TFALL), fitted at -40, 27, 100 and 125 C, which
leaves the check points at 0 and 85 C unused by the fit; model_match 1.36 % at tt and
2.60 % at worst (ss_hot) in the model bench's first runs at the four corners.

## F19 The psrr deck could not read 40 dB
psrr took IOUT's peak to peak over 70 to 80 us. 40 dB is 1.7 nA peak to peak on 10 uA,
and that window also held any settling drift (18 nA with a 11 us time constant) and the
solver's 1 nA tolerance (reltol 1e-4), so a design at 40 dB would have read low. Fix: the
1 MHz part of IOUT over 16 whole periods, less the line through the means of the two
halves, Hann-weighted, at reltol 1e-6; an AC run from AVDD at the operating point the
transient reached, and the figure only when the two agree within 1 dB.
tests/test_psrr_known.py reads stand-ins of 40 dB, 60 dB (0.17 nA peak to peak) under a
drift of 9.8 nA across the window, and a high pass (30.37 dB at 1 MHz) within 0.03 dB;
without the drift removal and the weighting the 60 dB stand-in read 49.6 dB. At tt (hand
runs of signoff's psrr run deck), ripples of 10 mV, 100 uV and 10 uV on AVDD, the last
0.04 nA of IOUT, read 6.904, 6.848 and 6.852 dB against 6.842 dB by AC.
The first AC run found no operating point at tt: with the transient's tolerances
(reltol 1e-6) gmin and source stepping failed from the transient's node voltages. The
operating point now uses reltol 1e-3 and rshunt 1e12, as the loop deck does (F12).

## F20 The loop deck lost a mismatch sample at ss_hot
`loop` with `--samples 50` at ss_hot, core extracted: sample 15 printed no phase margin.
Its operating point, started from fixed node guesses (PG 0.50 V against 0.45 V
running, VB1 0.65 against 0.50, NT 0.30 against 0.16), met singular matrices at
the npn13G2 emitter and self-heating nodes; gmin and source stepping failed, and the run
stopped with "timestep too small". Fix: the deck powers up by a supply ramp in a
transient first (uic, from 0 V), sets the node guesses of PG, PGX, VB1, VB2, D1, NT, NR
and VE to that transient's last values (alterparam, reset), then solves the operating
point; the check of its IOUT against the transient's stays. Result: 50 of 50 samples
with a figure, 62.68 deg worst, the 49 others unchanged to the printed digits; tt,
ss_cold, ss_hot, ff_hot 72.05, 78.88, 64.63, 74.33 deg as before.

## F21 ATEST passed 180 nA with the route off
With TEN low the ATEST cascode (W/L 320, L 0.5u) had its gate at AVDD but its source on
the copy, which stayed on, so it ran at VSG 0: 183 nA into ATEST at 0.4 V and 176 nA at
0.7 V at ff, 125 C, 28 nA at ss, 125 C (tcopy with a route-off phase, four corners); a
test bus shared by several blocks sums that. Tried: the copy's gate taken to AVDD as
well. It left 39 nA at ff, 125 C: 22 nA through the copy and cascode off in series, set
by the copy (W/L 30 at VSG 0), and 17 nA from the cascode's drain junction on the pin
(hand runs of the tcopy deck with the devices' currents); it would also dump the copy's
gate charge on PO, which IOUT shares, at each load of route. Fix: a 60u/0.13u PMOS
switch on TENB between the cascode and ATEST, whose inner drain is the pin's only
junction, and the node between pulled down while the route is off, so the switch sits at
VSG under -0.6 V and the cascode's leakage goes to VSS; the pull-down opens in PD, where
the three devices off in series leak less from AVDD. Result (tcopy, four corners):
ATEST off 6.4 nA at ff_hot (0.4 V; 4.4 nA at 0.7 V), 4.3 nA at ss_hot, 0.02 nA at tt;
err_pct 0.149 % worst (ff_hot, 0.4 V); the switch takes 1.5 mV of the cascode's margin
at ss_hot, 0.7 V (58.3 mV left) and 2.2 mV at ss_cold; pd_current 157.4 nA at ff_hot
against 163.5 nA before.

## F22 top's error count never counted
top added each wrong response to a vector named ne, which ngspice reads as the operator
"not equal": `let ne = ne + 1` stopped with "Error: RHS "ne + 1" invalid" and
mode_errors stayed 0. It showed once a check failed (the load of 10 from 00, F23), and
the run was read as judged at the time. Fix: the count is nerr. A later probe with
signoff 1.6c on a copy of commit e795344, with the count made to fire, found that
signoff voids such a run: iq gave "1 of 1 runs gave no value" and top "4 of 4 runs gave
no value" (SIGNOFF FAIL), in `signoff run` and `signoff sim` alike; so the project's own
scan of the runs' logs, which stood in for that, is gone with its pending row. With the
count working, every earlier check of top passed at the four corners (signoff sim top on
the design of F23's second step), the new one aside.

## F23 Loading route from 00 moved IOUT by 20 to 78 %
top's load of 10 from 00 with IOUT delivered, at tt: IOUT fell to 2.7 uA for 0.1 us and
overshot to 13.7 uA, settled within 0.5 us. Three couplings, found one after another by
hand runs of top at tt with the nodes saved:
- ATEST's cascode gate, held at AVDD while off, was switched onto VCP, IOUT's cascode
  gate: VCP jumped from 0.64 to 0.88 V (78 % with the ATEST switch of F21).
- With that gate on a bias chain of its own, the ATEST copy itself still switched: its
  drain fell from AVDD by 0.2 V, and its gate-drain capacitance, large in triode, pulled
  PO down by 11 mV (20 %, 18 to 30 % over the four corners). Slower switches on the
  cascode gate (0.15u/4u, 0.15u/12u) left 15 and 9 %.
- With the copy's current steered to VSS while the route is off, so that copy and
  cascode never switch, the cascode's drain KT swung from 40 mV to the pin's 0.55 V and
  kicked VCP by 60 mV through the cascode (9 to 30 %); with the chain of its own as well,
  1.0 to 3.2 %.
Fix: all three together, with the steered current taken into a diode near the pin's
level (VGS about 0.5 V), so KT moves by tens of mV, and ATEST's gate chain a full copy of
VB's, cut from its gate in PD as VB's is: at a quarter of the current in narrow devices
it missed VB, left the ATEST copy 28 mV over VDSsat at ss_cold, and its ripple reached PO
through the copy (psrr at ss_hot 4.9 dB against 12.3). IOUT's largest deviation through
the load: 0.55, 0.59, 0.21 and 0.53 % at tt, ss_cold, ss_hot and ff_hot (signoff sim
top, four corners; top counts more than 1 % as a mode error). Cost: the ATEST copy draws
its 10 uA in every mode but power-down, and the chain 1.25 uA (iq in the CI run);
pd_current 171.2 nA at ff_hot against 157.4 (signoff sim pd).

## F24 A dip of AVDD to 0.6 V took 20.2 us to recover at ss_hot
The dip sweep of `make corners` (AVDD from the running state to 0.6 V for 20 us, 1 us
edges) gave 20.2 us at ss_hot on the design of the CI run (commit a626f4c), against 19.2
us on 7bb27d1 before the ATEST path changed (F21, F23), and 18.9 us at ff_hot. It is no
row (startup ramps from 0 V), and X10's design target is 12 us for any dip. Likely
cause, not measured apart: the second cascode bias chain of F23 adds a 20u/8u gate to
PG, which the start-up's kick slews. Not fixed: a lighter chain (a quarter of the
current) missed VB and cost the ATEST copy its margin (F23); recorded in doc/corners.md
and open in the review table (X10).

## F25 The bypass of PMOS alone did not conduct at PO's level
The first bypass of the second output block was a PMOS switch, gate to VSS when closed.
PO sits 0.3 to 0.9 V above VSS; at ss, -40 C, 1.14 V (PO 0.34 V) the switch's VSG
stayed under its threshold and PF did not follow PO (hand runs on the first cut). Fix:
transmission gates (NMOS on byd, PMOS on byg) with half-size dummies on PF's side.

## F26 The pre-charge, left as a diode on PF, lifted PF by 140 mV
The first pre-charge was a second diode on PF whose sink was switched off at the cut: the
diode stayed on PF with no current and pulled it towards AVDD - |VT| (hand run at tt).
Fix: the pre-charge diode is cut from PO with its gate (below, F28) and pulled off.

## F27 The pre-charge sink sank a third short, then half
Written as w=16u ng=4 for four 16u fingers, the sink had two thirds of XND's density
(the kit's w is the total width, ng only the fingers); at L 1.33u for the same W/L it
sank half of its share, since XND's L 24u sets its threshold. Fix: the sink at XND's
length and W/L; kept at a quarter of XND's area after F35.

## F28 Cutting the pre-charge at its drains dipped IOUT by 15 %
Opening the sink's drain let its 1000 um2 channel leave saturation, and its channel charge
came from nd: IOUT fell by 15 % at tt and took 1.5 us to recover, which set the start at
9.9 us (signoff sim startup, tt). Fix: the sink's and the diode's gates are switched
(small switches from nd and PO, pull-downs and pull-ups on the far side), so only those
switches' charge moves; tt 4.4 us at the same commit.

## F29 Leakage into PF set a drop across the sections
With the pull-ups and the pre-charge on PF, the off switches' leakage into PF (nA at ff,
125 C) crossed the sections' resistance: PF settled 4.5 mV above PO after the opening at
ff_hot (hand run). Fix: pull-ups and pre-charge on PO, whose diode takes the same leakage
with microvolts; PF follows PO through the closed bypass.

## F30 The thick-oxide PO put line_reg at 1.9 %
XNC's VDS is PO, which follows AVDD one to one. At 24u/24u (W/L 1, for the room that the
thick-oxide PO leaves, Z5) its output conductance moved IOUT by 1.89 % from 1.14 to 1.32 V
at ss_cold, against 0.23 % on the first design (signoff sim linereg). Fix: XND and XNC at
W/L 1/4 and L 96u: 1.27 % worst (ss_hot), 0.08 % at ss_cold; L 48u gave 1.57 % at ss_hot.
XNC keeps 97 mV over VDSsat at ss_cold (signoff sim margins --schematic).

## F31 VCP carried PG's ripple into the copies' VSD
With PF filtered, the cascode gate VCP (a chain from PG) still missed AVDD's ripple by -7
dB at ss_cold and -18 dB at tt; the copies' VSD carried it, and the rejection at 1 MHz
read 15.2 dB at ss_cold (signoff sim psrr). Fix: VCP and VBG low-passed onto 40x40 um MIM
to AVDD through long NMOS, bypassed with PF's sections: -40 dB, 18.4 dB at ss_cold.

## F32 NMOS sections gave a 9.4 us time constant hot
The sections as NMOS alone (gate on AVDD) lose their drive where PO sits high: the
filter's time constant read 8.6 us at ss_hot and 9.4 us at ff_hot against 1.4 us at
ss_cold (psrr's filter_tau_us), too slow for the decks' windows. Fix: a PMOS with its gate
on VSS beside each NMOS, which conducts where the NMOS does not: 5.6 us at ss_hot, 1.1 us
at ff_hot.

## F33 The timer's inverters leaked 40 nA in power-down
Six thin-oxide inverters at L 0.13u and the pre-charge's 2u cut put pd_current at 182.9 nA
at ff_hot, against 171.2 nA on the first design (signoff sim pd); at L 0.5u they leaked
more (250.7 nA: the kit's long thin devices leak more off). Fix: the four inverters after
the trips in thick oxide, the first stages narrower, the cut 1u wide: 149.1 nA.

## F34 The re-mirror's gate load slowed the start at ss_hot
With the pre-charge sink at XND's full size on nd (three 2304 um2 gates), nd slewed at
I/2 into about 50 pF and the start took 13.0 us at ss_hot, 1u ramp (signoff sim
startup), against 12.17 us on the first design. Fix: the sink at a quarter of XND's area
and the same W/L: 12.07 us; it sinks about 5 % short at ss_cold until the cut (8.8 us
there, within the band by then).

## F35 ngspice lost its timestep when the timer tripped at ff, -40 C
At ff, -40 C, 1.14 V, iout stopped at 16.4 us with "timestep too small" in the core's
npn13G2 as the timer's first stage switched in about 1 ns. Fix: 4x4 um MIM on its output
(ya), which slows the edge to tens of ns; the run completes. The same stop came back at
ss, 0 C in the model bench's check run at 12 us: after the cut the pre-charge's drain ppd
floated between two off devices. Fix: ppd pulled to VSS once cut (XPPD); that run then
completes (its deck rerun by hand with and without XPPD).

## F36 The start-up's kick let go at a sixth of the final current at ss_hot
The thin-oxide sink (four 0.15u/15u, gate at AVDD) halves from -40 to 125 C: MS overtook
it at 16 % of the final current at ss_hot (31 % at ss_cold), and after a dip to 0.6 V the
kick never fired. Fix: one thick-oxide 0.3u/10u sink, which has less overdrive and falls
less hot: 0.28 at ss_hot, 0.71 at most (ff, -40 C, 1.32 V, a DC deck). Worst dip 20.2 to
16.9 us, worst ramp 17.4 to 16.5 us (signoff sim startup and dip, locked corners). A
doubled thin sink gave 15.4 us at ss_hot but held the kick on at ff_cold_hi (ratio 0.99);
0.5 pF for C_S overshot to 1.65 to 1.73.

## F37 After the kick, ss_hot still takes 14 to 17 us
The loop's own climb sets it: the amplifier's I/16 tail slews about 10 pF on PG, and the
loop then settles with a time constant near 4.4 us at ss_hot (waveforms of a copy of the
startup deck). A threshold in the start-up cannot rise further: its ratio to the final
current spreads 2.5 times over the corners. Not fixed: it needs a slew boost in the
amplifier, outside the start-up; recorded in doc/corners.md against X10's 12 us.

## F38 The model bench after the second dowref_out
Three slips met while fitting the bypass and the filter:
- The two-pole fit of (AVDD - PF) / (AVDD - PO) on its magnitude down to -30 dB missed by
  19 % rms at tt: above the poles PF's capacitance to VSS leaves a floor near -30 dB.
  Fix: complex fit with a feedthrough term, down to -20 dB (0.2 to 0.6 % rms).
- The filter's operating point (dowref_out alone, PG held) fell back to a pseudo-transient
  at reltol 1e-4, which left the timer half charged: byd high at ss_cold, no figure.
  Fix: guesses from the run's end, reltol 1e-3 and 1 Tohm, as the psrr deck (F12); PO and
  PF checked within 5 mV of the run's end.
- Fault C2's patch still named the first dowref_out's XPO (60u/4u thin) and no longer
  applied, so the fault could not run. Fix: the patch on the thick 120u/2u, 132u; caught
  at ss_hot (model_match 12.65 %); at tt the patched circuit's restart run stopped with
  timestep too small, which gives no value and fails the row as well.
Open: model_match stays 2.46 % at ss_hot (design target 1.5 %): 20 us after a restart
IOUT still creeps (9.17 uA against 9.31 settled) while the model's start shape, fitted
on PG, has settled.

## F39 The thick-oxide copies at the first design's area lost the test copy's matching
With the copies in thick oxide at 480 um2 each (the first design's area in thin oxide),
the CI run of commit a6c1915 found one sample of 30 at tt with ATEST 1.24 % off IOUT
(test_copy_mismatch), against 0.39 % on the first design: a third of the row's margin
gone. Cause: the kit's thick-oxide PMOS mismatch is about twice the thin one's at equal
area. Fix: the copies, PO's diode and the pre-charge diode at four times the area and the
same W/L (480u/4u for a copy): 0.60 % (signoff sim tcopy at tt, 30 samples; the same in
the CI run of 03df809). Their gates add AVDD-referred capacitance to PF, so PF's MIM went
back from 127x127 to 90x90 um, which the start's margin at ss_hot needed (13.17 us with
both, 12.43 us with the smaller MIM).

## F40 The bypass opened while IOUT was 1.2 % from final at ss_hot
Z4 bounds the error that the bypass leaves at 0.1 %. Hand runs of the startup deck (1 us
ramp) on commit 03df809 read IOUT 0.02 % from final half a microsecond before the
opening at tt, 0.05 % at ss_cold, 0.16 % at ff_hot and 1.2 % at ss_hot, where the loop
itself was still settling at 19.2 us. Fix: C_T 57x57 um for the bypass's timer: 0.064 %
at ss_hot before the opening and 0.025 % of step at it, at most 0.09 % at the four
corners; the decks' windows moved after the later opening (29.3 us at ss_hot).

## F41 On the longer timer, the pre-charge held the start at ss_hot to 15.2 us
With the pre-charge cut from the same, slower timer, it ran until 18 us at ss_hot, where
its quarter-area sink (F34) holds IOUT about 3 % low and the loop still creeps: IOUT
entered its band at 16.2 us (startup 15.25 us, signoff sim startup on commit a41b288).
Fix: the pre-charge cut by a timer of its own at the former 45x45 um: 12.43 us.

## F42 After a dip to 0.5 V the bypass opens before the loop has recovered
`make corners` on commit 4fb825a (the design of 8cf97fc): after AVDD dipped to 0.5 V for
20 us, IOUT took 25.6 us to return within 5 % at ss_hot, over the 20 us that a recorded
dip may take. The loop comes back without a kick (PG stays low through the dip and the
start-up's S high), so the timers are never reset; tm keeps 0.55 V, and the bypass opens
9 us after the dip with IOUT 30 % low, which then recovers through the filter (hand run
of the dip deck). Tried on commit 134889f: both timers held reset while the re-mirror
carries under a twentieth of its current (an NMOS on nd against a weak PMOS, off in PD):
the dips came within 20 us (17.0 us after 0.5 V, 19.7 us after 0.6 V at ss_hot), but its
clean-clone CI run ended SIGNOFF FAIL: at -40 C, 1.32 V the weak PMOS beat the sense, the
bypass never opened and iout and linereg gave no figure, and the model bench found the
bypass closed at its filter's operating point. A stronger sense (6u/24u against 0.15u/20u)
kept the rows but no longer caught the 0.5 V dip (25.8 us) and still failed the model
bench at ff_hot; the design went back to 8cf97fc's. Fix (commit 54a0e33): a reset from
the supply itself. hd holds AVDD's level through a PMOS diode on 0.6 pF of MIM; once AVDD
falls some 0.4 V under hd, a PMOS with its gate on AVDD lifts rd to hd, and rd resets
both timers, so the loop returns with the bypass closed and the pre-charge on. The
pull-down on rd is thick oxide, nearly off at an AVDD of 0.5 V. It needs no current
threshold, so nothing at -40 C, 1.32 V moves. Hand runs of the dip deck at ss_hot: 16.9
us after 0.5 V (tm reset to 0.2 mV), 19.6 us after 0.6 V; at ss_cold, 1.14 V, hd sits
0.28 V under AVDD and the 0.6 V dip does not trip it (14.2 us, as before). At 1u/0.13u
the sensing PMOS leaked 3 nA in PD at ff_hot (pd_current 154.4 nA); at 0.3u/2u 151.5 nA.

## F43 The settled windows started before five time constants after the opening
The decks read IOUT from 60 to 80 us while the bypass, after the 10 us ramp of iout,
linereg and tcopy, opened as late as 33.4 us at ss_hot (linereg gave no figure there on
its first check) and later 46 us with the timer of F40; the filter's time constant
reaches 7.6 us at ss_hot. Fix: the windows start 40 us or more after the latest opening
(95 us in iout, linereg and tcopy, 75 us in psrr), and each deck gives no figure when the
opening comes later than that.

## F44 The loop deck after the dip's reset
`make corners` on commit 54a0e33: the loop deck gave no figure at ss_cold_capb (timestep
too small at 20.04 us, as bya fell and cut the pre-charge, an npn13G2 of the core named);
copies of that run, stopped at 21 us, ran past the edge with 8cf97fc's dowref_out and with
a hold capacitor on hd 10 % larger, so the stop rode on the netlist's numerics at a sharp
edge. With bya's edge slowed by a 4x4 um MIM (as ya's, F35), the transient passed and the
operating point at ss_hot_hi failed instead (singular matrix at the core's npn13G2; the
guesses covered the core's nodes only). Fix (commit 8c90b4a): XCYB on bya, and the deck
also takes the output block's slow nodes (PO, nd, PF, p1, VCP, VBG, both timers, hd) from
the transient's end as guesses. The loop deck at the fifteen crossed and the four locked
corners, on the files of 8c90b4a, then gave a figure at each: 59.6 to 80.1 deg, the locked
four as in the CI run of 8cf97fc.

## F45 With bya slowed, the pre-charge's cut lifted IOUT 4 %
The clean-clone CI run of df38392 (XCYB on bya, F44) passed, but the start's peak over the
final current read 1.0344 at tt and 1.0396 at ss_cold on a 1 us ramp, and 1.040 after FS
in top at ss_cold, against 1.0006 at most before. Hand run of the startup deck at tt: the
peak came at the cut, 9.04 us: byab rose and XPPD pulled ppd to VSS while bya, now tens of
ns slow, still held XB3 closed, so PO fell 40 mV and PF with it through the closed bypass.
Fix (commit 70efe2f): the pull-downs of ppd and nng (XPPD, XNGD) on bye, an inverter of
bya, which rises only once bya is down. Peaks 1.0006 at most in startup and top at the
four corners (signoff sim of startup and top on the files of 70efe2f; its clean-clone CI
run reads the same).

## F46 One 90x90 um MIM is not legal
Drawing dowref_out: the kit's MIM.g, which signoff's DRC runs, allows 5625 um2 a MIM, and
XM2 (PF to AVDD, 8100 um2) broke it. Fix: XM2 drawn as two 45x90 um halves with their top
plates joined on TopMetal1 over one AVDD Metal5 plate; LVS adds parallel MIMs by area,
so the schematic keeps one device.

## F47 PF over the substrate
The first extraction of dowref_out put 56 fF from PF to VSS, where the rejection above the
filter's poles is C(PF to VSS) over C(PF) and the budget assumed 15 fF: the channels
between the PMOS rows lay over bare substrate, and PF's and p1's small NMOS sat beside the
12 um tall XND with 13 um Metal2 risers. Fix: n-well (on AVDD) under each channel, those
NMOS beside their PMOS partners, AVDD tracks on both sides of PF's. PF then had 15.1 fF to
VSS, about 7 fF of it on XM2's top-plate edges. The same pass found p1 coupled 19 fF to PO
and 15 fF to PF through neighbouring tracks; AVDD tracks on both sides of p1's and XC1
moved beside p1's column left 1.8 and 2.0 fF.

## F48 The C2 slip could not be drawn
One PCell a row of copies has one finger width, so the PO diode's fingers could not be
drawn 11u wide among the copies' 10u for fault C2. Fix: the copies, PO and the dummies as
separate two-finger units 0.3 um apart, which also gives every unit the same edges; 4 um
of width.

## F49 The loop deck lost its timestep with the first amplifier layout
With the first drawing of dowref_amp extracted (the others schematic), the loop deck's
transient stopped at 18.2 us at ff_hot with "timestep too small" in an npn13G2 of the
core's Q2; the waveforms were smooth up to there, and the amplifier's wiring capacitances
scaled by 1.01, or dropped, gave about 80 deg. A numerical stop on the netlist, as F44.
Fix: the channel's tracks reordered (PG away from na, D1 between VB2 and PDB); the
amplifier's wiring scaled by 0.98 to 1.02 then gave 79.96 to 79.97 deg, and with all six
cells extracted the deck gives a figure at the four corners.

## F50 Drawing slips caught by DRC and LVS
Each fixed in its script before the cell passed: Metal1 and Metal2 pads of gate contacts
and via stacks under the minimum area (M1.d, M2.d) in dowref_amp and dowref_ctl, and under
C_S in dowref_start (one 6 x 2 via stack for many); pSD of neighbouring PMOS 0.09 to 0.24
um apart (one pSD over each PMOS row in dowref_start and dowref_ctl); two Via1 of one net
0.21 um apart in dowref_ctl; Metal5 wider than 30 um outside a MIM needs slits (Slt.c.M5:
the VSS plate under dowref_out's MIMs kept to 8 um around them); and in dowref_bias the
top mirror dummies' gates left floating (LVS) where the VSS spine stopped short.

## F51 Two layout scripts at once lost a file of the kit's PCell library
The first clean-clone CI run with six cells drawn (commit 4078c93) stopped fault C2 at
its build: `make layout` in C2's copy failed in `import sg13g2_pycell_lib` with "No such
file or directory: '/tmp/via_stack_code_pre.py'". The library writes each PCell's
preprocessed code to a fixed name in the temporary folder and deletes it after loading,
and signoff built C1's and C2's copies at the same time. Fix: layout/prims.py points the
temporary folder at a fresh one of its own before the import, and removes it at exit.

## F52 The model bench's windows after a restart were 30 us
With dowref_out extracted the model bench gave no figure at ss_hot: the bypass reopened
30.2 us after power-down was released (tm reached its trip at 90.2 us against the window's
end at 90 us), and after fs later still; the first start opened at 29.7 us. The extraction
puts 76 fF of wiring on tm against 3 fF estimated (tm's 57x57 um MIM is 4.9 pF), and the
restart waits about 1 us for PG. Fix: fs at 100 to 110 us and the run to 150 us, so each
release has 40 us. model_match at ss_hot then read 2.11 % (signoff sim of the model bench,
ss_hot and tt, on the files of this change).

## F53 Loading the route kicked IOUT 1.6 %
The same CI run failed top_function at three corners: the load of 10 from 00 moved IOUT
by 1.00 to 1.66 % for a few ns (the bench allows 1 %), against 0.02 to 0.06 % with the
output block schematic. Hand run of top at tt on the extracted netlist: as TENB fell in
about 2 ns, XO (the IOUT copy's drain, the cascode's source) dipped 1.5 mV and the
cascode's current with it. In the first drawing XO's track lay beside XT's (72 fF) and
under the Metal4 columns that took TENB, PD, PDB, FS and FSB across the copies' rows to
the pins at the top (TENB to XO 0.18 fF, to PF 2 fF). Fix: an AVDD track between XO's and
XT's (0.8 fF left), and the pins moved to the bottom edge, so that no switching line
crosses the copies' rows. top at the four corners then read 0.050 to 0.137 % (signoff sim
of top on the files of this change).

## F54 The start at ss_cold reads 12.3 us with the output block drawn
The clean-clone CI run of f44c0b8 (all six cells extracted) read startup 12.32 us at
ss_cold on the 1 us ramp, against 8.59 us with the output block schematic; the row's worst
(ss_hot, 12.66 us) moved 1.2 %. Hand runs of that deck with the extracted dowref_out and
with its schematic in its place (the other five extracted): 12.32 and 8.38 us. In both,
IOUT stands at 8.69 to 8.76 uA from 8 to 12.8 us, while the pre-charge's sink holds it
about 5 % under its final 9.20 uA (XNP, the quarter of XND's area, sinks short at ss,
-40 C), that is on the edge of the 5 % band; the extraction moves IOUT there by about
0.1 %, and the settling point falls to the pre-charge's cut at 12.3 us. Not mended: the
row holds with 7.3 us to spare, and X10's 12 us target (Y2, partly done) is now missed at
ss_cold too by 0.3 us.

## F55 The macro's extraction read 15 dB less rejection at 1 MHz
The first rejection run on the drawn macro (signoff sim of dowref_macro.toml macro_psrr at
tt, commit 7425611 plus the macro) read 17.9 dB at 1 MHz against 32.9 dB in signoff/
dowref.toml's psrr at tt; PF followed AVDD's ripple within -43.9 dB against -58.7 dB, every
other node the same. PF's capacitance was the same in both extractions to 0.2 fF. The
difference was one device: signoff's pex gives a transistor whose source and drain are
both on PF (the half-size dummies XD2P and XD2N of the bypass) PF's whole Metal1 area and
perimeter as its source junction, 126.68 um2 and 878.9 um; the cell's own extraction put
it on the PMOS dummy (a junction to AVDD), the macro's on the NMOS dummy (to VSS). The
same deck with that one line's as and ps set to its ad and pd read 32.87 dB. Not a
design fault: a 'tool:' row in signoff/pending, and Figure 6 drawn both ways.

## F56 The model's supply term missed the rejection's notch at 1 MHz
With the supply term fitted to the whole circuit's AC response (AVDD to IOUT at the
settled operating point, five poles within 1.1 % rms) and its static slope held to the
blocks' GAMMA, the model rejected a 1 MHz ripple by 27.1 dB at tt and 18.6 dB at ss_hot,
where the transistors reject 32.9 and 31.7 dB (signoff sim of the model bench at the four
corners). Cause: the whole circuit's static slope has the other sign than the blocks'
(+2.0 against -3.4 %/V at tt, +8.9 against -2.7 at ss_hot): the output block's cascoded
copies add their own (dowref_out alone with PG's VSG held, hand AC runs: +0.06 to +0.14
relative at DC), and the sections carried the difference to every frequency. Fix: the
static slope too is taken from the same AC run of the whole circuit; the level and its
temperature law stay the blocks', so a slip in the copies still moves the model's error
(fault C2). Then model_match read 0.45 % at tt and 1.40 % at ss_hot (2.11 % before, against
the 1.5 % target), the model's 1 MHz rejection 32.5 and 31.3 dB (signoff sim of the model
bench at tt and ss_hot on the files of this change).

## F57 The model bench stopped at ff_hot after the wiring was taken from the macro
The clean-clone CI run of 26aa096 (the wiring between the cells written from the macro's
extraction) failed model_match at ff_hot with no figure: the whole circuit's run at 0 C
(check_0C) stopped at 7.5 us with "timestep too small" at an npn13G2 of the core, and fault
C2 could then catch nothing. The same deck ran through with 1 Tohm on every node, with
reltol 1e-3, with trtol 1 or with a 20 ns largest step (hand runs at ff_hot). Fix: 1 Tohm on
every node in the model bench's decks, as the loop deck's operating point has (F12); 1 pA
a volt against IOUT's 10 uA. model_match then read 0.46, 0.47, 1.40 and 1.07 % at tt,
ss_cold, ss_hot and ff_hot (signoff sim of the model bench on the files of this change).
