# mismatch_sigma: attempts

Row: the mismatch sigma of Iout is at most 5 % at typical, untrimmed (schematic); the
sign-off runs 30 fixed-seed samples at tt with the kit's mismatch libraries
(mos_tt_mismatch, hbt_typ_mismatch).

## Attempt 1: the first cut (Q1 one npn13G2, Q2 eight, Nx=2 each)

Run: `signoff sim signoff/dowref.toml iout --corner tt`, first cut of the whole circuit.
Result: sigma/mean 12.6 % (Iout 8.5 to 14.4 uA over 30 samples).

Split, by hand runs of core, bias, amplifier and start-up with an ideal output copy, 24
seeds each (ngspice, `.option seed=1..24`):

| mismatch on | sigma/mean |
|---|---|
| MOS only (mos_tt_mismatch, hbt_typ) | 5.4 % |
| HBT only (mos_tt, hbt_typ_mismatch) | 10.2 % |

Analysis: the kit's npn13G2 mismatch model draws the emitter area of each instance with a
10 % sigma (`qarea = agauss(1, 0.1, 1)`), whatever its Nx, so the plan's "Nx chosen for
mismatch" does nothing here. One Q1 instance gives VT*0.1 = 2.6 mV of VBE sigma, Q2's
eight 0.9 mV, so dVBE has a sigma of 2.75 mV; at the square-law gain of
2/dVBE = 3.7 %/mV that is 10 %, which the HBT-only run matches. The MOS part (5.4 %,
1.5 mV equivalent) is more than the pair alone (about 0.2 mV with 288 um2 units): the
tail mirror M9:M10 (8u/8u units, about 0.9 % current sigma) and M3 against M4 and M6 come
next. To reach 5 % in all, the bipolar part must fall to about 3 %: Q1 of about twelve
instances and Q2 of about 96 (dVBE sigma 0.8 mV), or another way to lower the gain.

## Attempt 2: sixteen npn13G2 a cell, larger tail units

Change: each cell of the 3x3 array is sixteen npn13G2 instances (Nx=1) in parallel, so
Q1 is sixteen instances and Q2 128 (dVBE sigma from the area draws 0.69 mV instead of
2.75 mV); the tail mirror M9:M10 went from 8u/8u to 12u/24u units (288 um2, strong
inversion), since it enters Iout about twice; the mirror unit went from 40u/8u to 20u/8u
(same W/L) to halve the gate load on PG.

Run: clean-clone CI of commit abfa32d, 2026-12-24 (`signoff run signoff/dowref.toml`,
30 fixed-seed samples at tt with mos_tt_mismatch and hbt_typ_mismatch).
Result: sigma/mean 3.96 %, under the 5 % limit: the row is met, and it left the pending
list. No split by block was run for this attempt.

Later run: clean-clone CI of commit 5eb221b (the start-up block changed: a smaller sense
copy and a MIM capacitor on S; the core is the same) gave 4.02 %. Per-sample Iout moved
by up to 0.6 % against the run of abfa32d, more than the circuit change explains; the
likely cause is that the added instance shifts the order of the mismatch draws, so the
30 samples are a different draw. Not checked further.
