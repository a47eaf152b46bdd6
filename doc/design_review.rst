Design review table
===================

Every finding of the four reviews, with the test or run that shows it and its status:
the review of the plan (R1 to R9), the second review of the plan (cases 1 to 3), the
review of the first cut (V1 to V7), the review of the plan for the drawn core (W1 to W5)
the review of the built specification (X1 to X11) and the review of the plan for the
second output design (Y1 to Y3, Z1 to Z5), whose rows cite the clean-clone CI run of
commit 70efe2f (11 min 19 s, both configurations SIGNOFF PASS; the second output block
with the timers' reset in a dip of AVDD). "CI run" in rows R to W is the
clean-clone run of ``.ci/run`` of commit 603d26a (``signoff run`` on signoff/dowref.toml
at tt, ss_cold, ss_hot and ff_hot with dowref_core extracted, and on
signoff/dowref_core.toml); "new CI run" in rows X is the clean-clone run of
commit eb96c27, 14 min 27 s, both configurations SIGNOFF PASS. ``make corners`` and ``make mc`` are recorded in doc/corners.md and
doc/mc.md with their runs. Failure notes F1 to F54 are in doc/failures.md. Status:
closed (the named run shows it), partly, open (listed in signoff/pending), recorded (a
design target, not a row, with its figures).

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - id
     - finding
     - shown by
     - status
   * - R1
     - The pair's drain level was undefined
     - iout prints V(D1) - V(VB2) at every corner, temperature and supply
     - closed: -3.7 to -19 mV over the locked and crossed corners (doc/corners.md), the
       amplifier's systematic offset, described in dowref_amp; iout_range met (CI run)
   * - R2
     - No compensation; a second high-impedance pole at D1
     - loop and startup at every corner
     - closed with C_PG across M3 (F2): loop_pm 72.0, 78.9, 64.6 and 74.3 deg at tt, ss_cold, ss_hot, ff_hot
       (CI run); startup 12.20 us worst (CI run)
   * - R3
     - Tail room hot against headroom cold
     - iout prints V(NT); benches/margins.sp prints the tail-ratio error (schematic);
       iout_range at ss_hot
     - closed: least Iout 8.99 uA at ss_hot, -40 C, 1.32 V, 9.26 uA at ss_hot, 125 C, 1.14 V (CI run); M9 and M10 run in triode hot by design, the
       replica M8 keeps their VDS equal; M9:M10 at W/L 1 since F16
   * - R4
     - The cascoded copies did not share the core's VSD
     - line_reg at every corner; model_match
     - closed: the copies sit on PO, a diode whose VSD is as fixed as theirs (F10);
       line_reg 1.36 % worst (CI run); model_match, fitted on a probe mirror unit and
       compared with the delivered IOUT, 2.60 % worst at ss_hot (tt 1.36, ss_cold 2.39,
       ff_hot 0.85; CI run), above the 1.5 % design target at the two ss corners, at
       1.14 V, as the datasheet's notes explain
   * - R5
     - The mismatch budget left out gains and the bipolars
     - mismatch_sigma (30 samples, CI); the split by block in ``make mc``
     - closed: mismatch_sigma 3.27 % (CI run; 3.08 % before the mode pins came from the kit's buffers, whose devices take mismatch draws too); split by block at tt, 30 samples each (doc/mc.md): dowref_core 3.37 %, dowref_bias 1.46 %, dowref_out 0.32 %, dowref_amp 0.13 %, dowref_start and dowref_ctl none; the core's share is mostly the npn13G2 area draws (doc/attempts/mismatch_sigma.md)
   * - R6
     - Digital rail absent or late
     - startup with DVDD at 0; top with DVDD after AVDD
     - closed: startup and top_function met at every corner (CI run)
   * - R7
     - The key check counted cleared zeros; reset release swallowed bits
     - tmode_bench
     - closed: tmode_bench 0 failed checks (CI run) over partial keys after reset and
       after a load, a key on the first, second and third rising TCK after reset, reset
       inside a key, wrong keys and back-to-back loads at TCK 20 ns and 1 us, against a
       reference of the received bits written apart from the RTL; tmode_reset 0 unknown
       outputs; fault D1 (the synchroniser one stage short) caught with 12 failed checks.
       With the key 0xD07E, whose first bit is 1, and a register cleared to zeros, fewer
       than 18 received bits can never match, so no bench with this key tells the
       counter's gate from its absence; the counter stays for any key
   * - R8
     - One bipolar corner for each process
     - ss_hot among the locked corners; ``make corners`` with the crossed set
     - closed: every row met at the fifteen crossed corners (doc/corners.md)
   * - R9
     - The forced-start check was timed in TCK edges
     - top: leakage while mode 11 stands, Iout back within 20 us after the next 10
     - closed: top_function 0 mode errors at every corner (CI run)
   * - case 1
     - The forced-start check could not tell whether the loop was ever stopped
     - top: IOUT and ATEST under 0.5 uA while 11 stands (tsel stands with fs)
     - closed: top_function 0 mode errors at every corner (CI run)
   * - case 2
     - Three rows set on extracted transistors were not tied to the extraction
     - dowref_core's layout key in signoff/dowref.toml: every deck there runs the
       extracted core inside the schematic top
     - closed: iout_range, line_reg and startup met at every corner with the core
       extracted (CI run; the run's netlists/dowref_core.spice is Magic's extraction,
       and its note lists the five schematic blocks). The values.csv column
       "netlist" reads "schematic" for each row, since the rest of the top is schematic
       by the specification
   * - case 3
     - The real-number model had no restart after power-down or forced start
     - model_match with one restart of each kind
     - closed: the model's IOUT is zero in pd and fs and its start counts from the
       latest of AVDD passing 1.14 V, pd release and fs release; model_match compares IOUT
       20 us after one restart of each kind at every corner (worst 2.60 % at ss_hot, after
       pd; CI run), and the model bench prints the start-up delays of both side by side
   * - V1
     - The iout deck probed a device inside dowref_core
     - iout, linereg, startup and core probe nodes only; device margins in
       benches/margins.sp, run with ``--schematic`` and by ``make corners``
     - closed: the four decks measured on the extracted core at every corner (CI run)
   * - V2
     - The amplifier's tail left saturation hot; phase margin 51 deg at ss_hot
     - margins (amplifier tail), loop at every corner, loop with 50 samples at ss_hot
     - closed: the amplifier's tail 131 mV over VDSsat at ss_hot and 148 mV at sf, 125 C (doc/corners.md, margins); loop_pm 64.6 deg at worst at the locked corners (CI run); 58.7 deg at the crossed ff, -40 C, 1.32 V, 1.3 deg short of the 60 deg design target and not repaired (the row is 45 deg); the operating point found at all 50 samples at ss_hot, 62.7 deg worst (doc/mc.md; the deck's reltol for the point, F12); the systematic offset is described in dowref_amp
   * - V3
     - No estimated wire loads in any schematic
     - analog/dowref_wires.spice, in the analog top and in loop and iq; the core's own
       wiring from its extraction (749.6 fF, pex)
     - closed: every deck runs with it (CI run)
   * - V4
     - The mismatch figure rested on 30 samples
     - ``make mc``: iout with 100 samples at each locked corner, the split by block
     - closed: sigma/mean 3.69 % at tt over 100 samples (95 %: 3.24 to 4.28 %), 3.96 % at ss_cold (to 4.60 %), 2.91 % at ss_hot, 3.08 % at ff_hot (doc/mc.md); the dominant block, dowref_core, was not resized, since the highest 95 % bound, 4.60 %, stays under the 5 % row
   * - V5
     - The ATEST cascode left saturation hot at low supply
     - margins with IOUT and ATEST at 0.7 V at the locked and crossed corners
     - closed: copies 53.5 mV and cascodes 53.3 mV over VDSsat at least (doc/corners.md,
       ss_cold and fs_hot_wcs); test_copy_mismatch 0.39 % worst over 30 samples (CI run)
   * - V6
     - Every restart overshot about three times
     - startup and top print the peak of IOUT over its final value; the model's restart
       against the transistors' (model bench, Figure 2 of the datasheet)
     - closed (F17): peak over final 1.13 at most on power-up, 1.27 after PD and 1.35 after FS, all at ss_cold (CI run); the model's start shape is fitted on the probe unit, which peaks higher than the delivered IOUT (1.65 against 1.27 after pd at ss_cold), and settles within 0.2 to 0.9 us of the transistors' start-up delay (CI run)
   * - V7
     - Block benches that nothing ran
     - ``make corners`` runs blk_ctl at its three corners; blk_out's cases live in
       tcopy, linereg, margins and pd
     - closed: blk_ctl 0 errors at tt, ss -40 C and ff 125 C (doc/corners.md)
   * - W1
     - The extraction brings back the bipolars' self-heating
     - the schematic at the kit's selft; iout, startup and loop on the extracted core at
       ss_cold
     - closed: all three met at ss_cold with the extracted core (CI run)
   * - W2
     - A model refitted on a faulty circuit absorbs the fault
     - fault C2 through model_match
     - closed: the fit sees the core, bias, amplifier and start-up with a probe unit on
       PG; fault C2 (PO 66u in dowref_out) caught by model_match at every corner, 10.3 to
       12.4 % (CI run)
   * - W3
     - No gated row judged the test copy under mismatch
     - test_copy_mismatch in CI
     - closed: 0.39 % worst over 30 samples at ATEST 0.4 and 0.7 V (CI run)
   * - W4
     - The style item contradicted the review table
     - this table keeps its ids; code comments and signoff/pending name no review
     - closed: dowref_ctl is one bit cell placed three times with short comments, the
       decks' and the controller's file headers are cut to their titles and reasons
   * - W5
     - Wire loads outside the core missed the decks that wire cells by hand
     - loop with and without analog/dowref_wires.spice, extracted core
     - closed: loop_pm with and without the estimate: tt 72.0 / 72.1, ss_cold 78.9 / 78.9, ss_hot 64.6 / 64.8, ff_hot 74.3 / 74.4 deg (with: CI run; without: signoff sim loop on a copy of commit b3418fe with analog/dowref_wires.spice emptied)
   * - X1
     - The stretch row had no attempt and no budget
     - psrr at every corner with the curve from 1 kHz to 10 MHz and each gate node's
       tracking at 1 MHz; doc/attempts/psrr_1meg.md
     - open (signoff/pending, psrr_1meg_stretch): 5.60 dB at ss_cold, 7.13 at tt, 12.77 at ss_hot, 14.15 at ff_hot (new CI run); the budget and
       three recorded attempts, best 28.35 dB at the worst corner (attempt 2); none kept, since each lost start-up margin
       and broke model_match
   * - X2
     - Circuit faults cannot reach a drawn cell
     - C1 and C2 in signoff/dowref.toml, each patching the schematic and the layout
       script together (build = "make layout"), with all six cells extracted
     - closed: clean-clone CI of commit f44c0b8, C1 caught by pd_current (1149.7 nA at
       ff_hot) and C2 by model_match (10.6 to 12.3 %), LVS matching the patched cells
       (signoff's LVS on copies with each patch applied, files of 405d722)
   * - X3
     - model_match had 0.4 points left at ss_hot
     - model_match at every corner
     - closed: the model carries the output block's opening time and the whole circuit's
       supply response fitted from an AC run at the corner (F56); model_match 0.46, 0.47,
       1.40 and 1.07 % at tt, ss_cold, ss_hot and ff_hot against the 1.5 % target
       (clean-clone CI of commit 1be44c8). The attempts, whose filters the model did not
       carry, read 3.99 to 7.52 % at ss_hot (doc/attempts/psrr_1meg.md)
   * - X4
     - A rejection filter's settling breaks the starts
     - startup, top_function and model_match on each attempt at the four corners
     - recorded: the filters' lag added 2.2 to 6.1 us at ss_hot and 1.1 to 2.5 us at ff_hot to the start at ss_hot and ff_hot
       (doc/attempts/psrr_1meg.md); no filter is in the design
   * - X5
     - Gate leakage through a filter resistor
     - the copies' gate current at ff_hot before any series resistor; line_reg and
       iout_range on the attempts
     - recorded: the copies draw 0.98 nA of gate current at ff_hot at their VSG of 0.30 V (hand op, commit 0b72de2), so 0.3 mV allows 300 kOhm; the attempts' resistors stay under that, but their MOS capacitors behind XMSP at 4u moved VCP (the IOUT copy 39.5 mV over VDSsat at ss_cold against 53.5) and line_reg rose to 1.8 %
   * - X6
     - Switching the test copy on sags IOUT
     - top loads 10 from 00 with IOUT delivered and counts a deviation over 1 %
     - closed (F23): the load moved IOUT by 20 to 78 %; now 0.21 to 0.59 % (new CI run), with the
       ATEST copy's current steered while off and ATEST's cascode gate on a chain of its
       own; iq 79.35 against 67.55 uA at tt for it
   * - X7
     - The psrr deck could not read 40 dB
     - tests/test_psrr_known.py in make test; psrr at every corner
     - closed (F19): stand-ins of 40 and 60 dB, a one-pole high pass and an unsettled
       run read within 0.03 dB or print no figure (4 of 4); psrr's transient and AC
       agree within 0.1 dB at every corner (new CI run)
   * - X8
     - Small slips in the built files
     - reading
     - closed: dowref_amp's pair comment names 8u/2u; the datasheet's glitch entering
       power-down is generated from the run's model bench waves (doc/datasheet.py); the
       datasheet's and plots' generators are in doc/
   * - X9
     - ATEST leaked in normal mode
     - tcopy and top print ATEST's current with the route off at every corner
     - closed (F21): 6.4 nA at most (target 20 nA at ff, 125 C; 183 nA before)
   * - X10
     - Little room for the start outside the row's two ramps
     - ``make corners``: startup at ramps of 1 to 100 us and dips to 0.3, 0.5 and 0.6 V
       at the locked corners (doc/corners.md)
     - open (design target 12 us, not a row): ramps of 1 to 100 us: 17.7 us at worst (ss_hot, 10 us ramp), over 12 us at
       ss_hot and ff_hot for 1 to 10 us ramps; dips: 20.2 us at worst (ss_hot, 0.6 V),
       19.6 us at ff_hot (0.5 V); every run printed a figure (make corners at a626f4c).
       Before the ATEST changes (hand runs of the same sweep on 7bb27d1) the worst dip
       took 19.2 us
   * - X11
     - The loop deck lost a mismatch sample on the extracted core
     - ``make mc``'s loop run at ss_hot, 50 samples
     - closed (F20): 50 of 50 with a figure, 62.68 deg worst (signoff sim loop
       --samples 50 at ss_hot, the command that ``make mc`` runs, with the deck of commit
       7bb27d1 and its design); doc/mc.md was last written at b7232af
       and ``make mc`` was not rerun since
   * - Y1
     - A 'tool:' row that did not hold
     - the pending list and ``make test``; doc/failures.md F22
     - closed (commit 20561c0): the row, tests/check_run_logs.py, its cases and its make
       step removed; F22 records that signoff voids a run that prints an ngspice error
   * - Y2
     - The start is slow at the hot corners, and slowest after dips
     - ``make corners``: startup at ramps of 1 to 100 us and dips to 0.3, 0.5 and 0.6 V at
       the locked corners (doc/corners.md, make corners at b4f8976, the design of 70efe2f)
     - partly (F36, F37, F42, F44, F45): the start-up's sink in thick oxide (on the first
       output block the worst ramp went from 17.4 to 16.5 us and the worst dip from 20.2
       to 16.9 us); on the second design both timers reset in a dip of AVDD from a held
       copy of its level (F42). Ramps up to 19.21 us (ss_hot, 10 us ramp), dips to 0.3,
       0.5 and 0.6 V up to 19.63 us (ss_hot, 0.6 V; 0.5 V went from 25.6 to 16.9 us); dips
       to 0.7 and 0.8 V for 20 us, which do not trip the dip reset, return later than
       20 us at ss_hot with the macro extracted (hand runs on the design of 5deb7e6).
       X10's 12 us is missed at ss_hot and ff_hot for 3 to 30 us ramps (and 12.57 us for
       ss_hot's 1 us ramp) and for 7 of the 12 dips: the loop's own climb (F37), whose
       remedy, a slew boost in the amplifier, is not built
   * - Y3
     - The mismatch record is three output blocks old
     - ``make mc`` with the test copy at tt and ff_hot
     - closed: doc/mc.md from make mc at b4f8976 (the design of 70efe2f), every sample
       with a figure: Iout sigma/mean 3.55 % over 100 at tt (95 % interval 3.12 to
       4.13 %), 2.80 to 3.82 % at the other three corners; the test copy 0.64 % worst of
       100 samples at tt and of 50 at ff_hot, ATEST at 0.4 and 0.7 V; start 12.99 us
       worst of 50 at ss_hot; phase margin 62.7 deg worst of 50 at ss_hot
   * - Z1
     - A well on the cascode's source removes nothing
     - the floor with 1 nF on the filtered gates (doc/attempts/psrr_1meg_floor_table.md)
     - closed: wells on AVDD; 24u/0.35u kept (43.1 dB floor at ss_cold with PO held at
       -110 dB, 70 % of the budget); 9u/0.13u and 41.6u/0.13u read lower (the VSD path)
       and leave the cascode 5 to 8 mV over VDSsat at ss_hot
   * - Z2
     - Above its pole the filtered gate is a capacitive divider
     - psrr prints PF's ripple against AVDD (vsg_pf_1meg_db) at every corner
     - closed as a measurement: -57.4 dB at ss_cold (CI run of 70efe2f) with 12 pF of MIM
       to AVDD, thick-oxide capacitors and the copies' gates, every capacitor
       AVDD-referred, PF's 15 fF of wiring kept to VSS; what that leaves the row in
       doc/attempts/psrr_1meg.md (Second design)
   * - Z3
     - The bypass removes the resistance, not the capacitance
     - startup and top at the four corners
     - closed: pre-charge at twice PO's current while the bypass is closed (F26 to F28,
       F34); FS/FSB into dowref_out, PO pulled to AVDD in PD and FS (PF with it through
       the closed bypass); top 0 mode errors at the four corners, IOUT 0.26 to 8.8 nA in
       mode 11 (CI run of 70efe2f). Edge cases, hand runs of the startup deck on
       70efe2f's design with DVDD up, at the four corners: PD raised at 5 us, while the
       bypass is closed, and released at 10 us, before it opens: IOUT 1.3 to 5.4 nA in PD,
       within 5 % 5.8 (tt) to 14.8 us (ss_hot) after the release, the bypass reopened
       21.5 to 29.7 us after it; mode 11 (FS and TSEL) held 100 us and released to 10:
       IOUT and ATEST 9.2 nA at most while 11 stands, IOUT within 5 % 7.3 to 15.7 us
       after the release, 20 us after it within 1.6 % of normal mode and ATEST within
       0.12 % of IOUT
   * - Z4
     - The filter holds the error that the bypass leaves
     - iout, linereg, tcopy and psrr print bypass_open_us and give no figure when the
       windows start less than 40 us after it; psrr with a bypass that never opens
       (tests/cases/psrr_closed.sp); hand runs of the startup deck for the residual
     - closed (F40): IOUT within 0.064 % of final before the opening and 0.036 % of step
       at it, at most 0.09 % at the four corners (hand runs on 8cf97fc's design; on
       70efe2f's, 0.073 % before and 0.032 % at it); openings 22.3 to 29.3 us after a 1 us
       ramp and by 46 us after a 10 us ramp, the filter's
       time constant 7.6 us at worst (ss_hot; CI run of 70efe2f); windows from 75 us
       (psrr) and 95 us (iout, linereg, tcopy); the model's window and poles fitted from
       a dowref_out run (F38). top's windows were not moved: its checks allow 1 % or more
   * - Z5
     - Thick-oxide copies leave no room for XNC
     - margins at ss_cold, 1.14 V; line_reg
     - closed (F30): XND and XNC at W/L 1/4, L 96u; XNC 97 mV over VDSsat at ss_cold
       (signoff sim margins --schematic); line_reg 1.26 % worst (ss_hot, CI run of
       70efe2f) against 1.36 % on the first design

Checked and not adopted in the review of the plan: mismatch at every corner. The
specification names typical; ``make mc`` records the samples at every locked corner
without gating them.
