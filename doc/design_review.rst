Second review of the plan
=========================

Cases found by reading the plan and the specification (second review of the plan).
Each entry says what held for the plan, the run that shows the case now, and its
status. "CI run" is the clean-clone run of ``.ci/run`` quoted in the README (commit
5eb221b), which runs ``signoff run signoff/dowref.toml`` at tt, ss_cold, ss_hot and
ff_hot. The review table of the design review (R1 to R9) is in docs/review.md.

Case 1: the forced-start check could not tell whether the loop was ever stopped
-------------------------------------------------------------------------------

Held for the plan: ATEST was on only in mode 10, so in mode 11 it read leakage
whether fs had stopped the loop or not; a die whose fs could not stop the loop, but
which had started at power-up, passed the check.

Now: rtl/dowref_tmode.sv sets tsel in modes 10 and 11 and fs in 11, so ATEST carries
the live copy while the loop is held off. The top bench requires IOUT and ATEST both
below 0.5 uA while 11 stands, then IOUT within 5 % of its normal value and ATEST
within 10 % of IOUT 20 us after the next 10.

Status: fixed. top_function 0 mode errors at all four corners (CI run).

Case 2: three rows set on extracted transistors were not tied to the extraction
-------------------------------------------------------------------------------

Held for the plan: the specification sets Iout range, line regulation and start-up on
extracted transistors, but nothing said that their decks would run the extracted
dowref_core, so a start-up slowed by wiring capacitance on PG and D1 would not be
gated.

Now: not run, because dowref_core is not drawn yet. The rule is written in
signoff/dowref.toml: once the core is drawn, iout, linereg and startup run with the
extracted dowref_core inside the otherwise schematic top, at every locked condition,
and the locked limits gate those results.

Status: not built yet; listed in signoff/pending (extracted_rows).

Case 3: the real-number model had no restart after power-down or forced start
-----------------------------------------------------------------------------

Held for the plan: a model that counts the start-up delay only from AVDD passing
1.14 V, and has no fs term, gives full current at once after mode 01 or 11 is left,
so a load enabled by the model's current would come before the transistors' current.

Now: not run, because the real-number model is not built yet. The rule is in the
README's list of parts to come: iout zero in pd and in fs; the start-up delay counted
from the latest of AVDD passing 1.14 V, pd release and fs release; model_match
compares one restart of each kind with the transistors, not only settled Iout.

Status: not built yet; listed in signoff/pending (model_restart).
