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
See docs/attempts/mismatch_sigma.md. The kit draws each npn13G2 instance's area with a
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
the row is a stretch row, printed and listed in signoff/pending.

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
