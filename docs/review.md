# dowref: review table

For each finding of the design review of the plan (R1 to R9) and each case of the second
review (entries in doc/design_review.rst), the test or run that shows it closed and its
status now. Figures name their run; "CI run" below is the clean-clone run of `.ci/run`
quoted in the README (commit 5eb221b) (`signoff run signoff/dowref.toml` at tt, ss_cold,
ss_hot and ff_hot). Status words: closed (the named run shows it), open (listed in
signoff/pending), partly.

## Design review of the plan

| id | finding | shown by | status now |
|---|---|---|---|
| R1 | The pair's drain level was undefined | dowref_core: M4 and M6 feed 2I into VB2, M2 is a diode on VB2, dowref_amp holds V(D1) = V(VB2). The iout deck prints `vd1_vb2_mv` and the amplifier's tail node `amp_tail_node_mv` at every corner, temperature and supply of iout_range | closed: see the README's margins (tt) and the CI run's iout figures; iout_range met at all four corners |
| R2 | No compensation; a second high-impedance pole at D1 | loop deck (Tian's method, broken at the amplifier's output) at every corner; startup at every corner | closed, with a different fix from the plan's: C_PG from PG to AVDD rang (docs/failures.md, F2), so C_PG is a Miller capacitor across M3 (PG to D1). loop_pm 73.1 deg tt, 69.1 ss_cold, 51.2 ss_hot, 74.5 ff_hot (CI run of commit 5eb221b); startup met at every corner, worst 9.04 us at ss_hot with a 1 us ramp (CI run of commit 5eb221b), after the start-up fix of docs/failures.md, F9 (17.33 us at ff_hot before) |
| R3 | Tail room hot against headroom cold | M8 is a replica of M2 (gate VB2), so VDS9 = V(NT); the iout deck prints `vnt_mv` and `tail_err_pct`; iout_range at ss_hot | closed: least Iout 8.18 uA at ss_hot, 125 C, 1.14 V (CI run of commit 5eb221b); V(NT) and the tail error at tt are in the README |
| R4 | The cascoded copies did not share the core's VSD | line_reg at every corner; model_match | partly: line_reg met at every corner, worst 1.55 % at ff_hot (CI run of commit 5eb221b); model_match not built yet (signoff/pending) |
| R5 | The mismatch budget left out gains and the bipolars | mismatch_sigma (30 samples at tt); a recorded run with mismatch on one block at a time | partly: mismatch_sigma met, 4.02 % (CI run of commit 5eb221b; 3.96 % in the CI run of commit abfa32d, docs/attempts/mismatch_sigma.md, attempt 2). The recorded split was run for the first cut only, and by device type (MOS only 5.4 %, HBT only 10.2 %), not by block; the split by block of the current core is not run yet (signoff/pending, mismatch_by_block) |
| R6 | Digital rail absent or late | startup ramps AVDD with DVDD held at 0; top brings DVDD up 10 us after AVDD | closed: startup met at every corner with DVDD at 0; top_function 0 mode errors at all four corners (CI run of commit 5eb221b) |
| R7 | The key check counted cleared zeros; reset release swallowed bits | tmode_bench: partial keys after reset and after a load, a key right after reset, reset inside a key | open: rtl/dowref_tmode.sv has the received-bit counter and the reset release on the third rising TCK; the smoke bench (`make tmode`) and top run a full key and a wrong key only. tmode_bench and tmode_reset are not built yet (signoff/pending) |
| R8 | One bipolar corner for each process | ss_hot (ss, 1.14 V, 125 C, hbt bcs) is one of the four locked corners; every row that runs at every corner runs there | closed for the locked corners (CI run); `make corners` (the crossed set, recorded) is not built yet (signoff/pending, make_corners_mc) |
| R9 | The forced-start check was timed in TCK edges | top: leakage in 11 while it stands, Iout back within 20 us after the next 10 | closed: fs is a flip-flop output held while mode 11 stands; top_function 0 mode errors at all four corners (CI run of commit 5eb221b); see also case 1 below |

Checked and not adopted in the review (mismatch at every corner): unchanged; `make mc`
is not built yet (signoff/pending, make_corners_mc).

## Second review of the plan

The entries for cases 1 to 3 of the second review are in doc/design_review.rst, where
that review asked for them. In short: case 1 fixed (top_function 0 mode errors at all
four corners, CI run); cases 2 and 3 not built yet (signoff/pending, extracted_rows and
model_restart).
