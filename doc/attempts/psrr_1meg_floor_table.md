# psrr_1meg: the drain path's floor at 1 MHz (design review Z1)

The floor of the supply rejection at 1 MHz with the gate path filtered ideally, measured
before the second output design is sized: ideal 1 nF capacitors from AVDD to PO (the
copies' gate), VCP and VBG (the cascode gates) in analog/dowref_out.spice of commit
2222f3f (doc/attempts/psrr_1meg_floor.patch, with the best cascode). What remains is the
drain path (IOUT's capacitance to nodes that follow AVDD: the cascode's drain junction
to its AVDD n-well and its gate-drain overlap to VCP) and the VSD path (the copy's VSD
ripple through its gds). A measurement set-up, not a design; nothing of it is in the
design. Core extracted as signoff/dowref.toml runs it, on 2222f3f, the locked corners.

## Runs

- Bias diodes, on copies of analog/ at 2222f3f without the capacitors (they change no DC,
  and the margins deck's transient does not settle with them):
  `signoff sim signoff/dowref.toml margins --corner ss_cold --schematic -j 1 -D analog=COPY`,
  and the same at ss_hot. sat_mco_mv, sat_mct_mv (copies) and sat_mko_mv, sat_mkt_mv
  (cascodes) are |VDS| − |VDSsat| of the kit's inner devices
  (@n.x1.xout.xmco.nsg13_lv_pmos[vds], [vdss]) at 80 us of a transient, pins at 0.7 V,
  AVDD 1.14 V (a transient, not an op: a failed op silently turns into a transient here).
  XMBR and XMBS were swept from 0.8u to 3.35u at ss_cold for each cascode; the width kept
  leaves the copy near 53.5 mV, what 3.35u gives with 160u/0.5u today, and the cascode
  the rest.
- Floor: `signoff sim /tmp/floor/floor.toml psrr_floor --corner tt,ss_cold,ss_hot,ff_hot -j 3 -D analog=COPY`,
  COPY being analog/ at 2222f3f with the cascode, the diodes and the three 1 nF
  capacitors. floor.toml is `include = "signoff/dowref.toml"` and one [[bench]]
  psrr_floor, deck /tmp/floor/psrr_floor.sp: benches/psrr.sp of 2222f3f with the changes
  below; ripple, windows, tolerances, the AC run and the 1 dB agreement are unchanged.
- The check on the gate path's residue: the same with PO's capacitor at 100 nF (bench
  psrr_floor100, the same deck with 1e-7 in the alter), at four corners for 24u/0.35u and
  9u/0.13u, at ss_cold only for the other three.
- Not run: the project's psrr deck itself with the capacitors. Its uic start leaves the
  1 nF nodes to charge from the bias currents (hundreds of us on VCP at about 1.25 uA). A
  first copy that only started each capacitor at its settled VSG, without the hold,
  still moved IOUT 0.25 % (tt), 1.06 % (ss_hot) and 1.01 % (ff_hot) over 10 us with
  160u/0.5u, since the core's start moves PO while its capacitor holds it; it printed no
  figure at those three corners.

The deck copy (diff against benches/psrr.sp at 2222f3f):

```
@@ -1,4 +1,4 @@
-* dowref psrr: relative rejection of IOUT, (dVDD/VDD)/(dIout/Iout)
+* dowref psrr, floor copy of benches/psrr.sp at 2222f3f (/tmp only): relative rejection of IOUT, (dVDD/VDD)/(dIout/Iout)
 * Transient: 10 mV at 1 MHz on AVDD from 60 us; the 1 MHz part of IOUT over 16 whole
 * periods (64 to 80 us), the drift removed by the line through the means of the two halves,
 * Hann-weighted. AC: ac 1 on AVDD at the operating point the transient reached (its last
@@ -23,6 +23,17 @@
 Vio  iout   0 0.55
 Vat  atest  0 0.55
 X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref
+* floor copy: the three 1 nF nodes held at their settled VSG through ideal switches until
+* 30 us (the core has started at every corner by then), open in the first transient and in
+* the operating point (dc 0)
+Vfl   fl_ctl 0 dc 0 pwl(0 0 1 0)
+Sfpo  avdd fl_po fl_ctl 0 flsw
+Vhpo  fl_po x1.xout.po dc 0
+Sfcp  avdd fl_cp fl_ctl 0 flsw
+Vhcp  fl_cp x1.xout.vcp dc 0
+Sfbg  avdd fl_bg fl_ctl 0 flsw
+Vhbg  fl_bg x1.xout.vbg dc 0
+.model flsw sw vt=0.5 vh=0.1 ron=1 roff=1e13
 * 40 dB is 0.83 nA of ripple on 10 uA, where reltol 1e-4 allows 1 nA; with these, 10 uV
 * on AVDD (0.04 nA of ripple) read within 0.01 dB of the AC run at tt
 .option reltol=1e-6 abstol=1e-14 vntol=1e-8 trtol=1
@@ -32,7 +43,33 @@
 + v(x1.nr)={g_nr} v(x1.ve)={g_ve} v(x1.xout.po)={g_po} v(x1.xout.nd)={g_nd} v(x1.xout.vcp)={g_vcp}
 .control
 save i(Vio) v(avdd) v(x1.pg) v(x1.d1) v(x1.vb1) v(x1.vb2) v(x1.nt) v(x1.nr) v(x1.ve)
-+ v(x1.xout.po) v(x1.xout.nd) v(x1.xout.vcp)
++ v(x1.xout.po) v(x1.xout.nd) v(x1.xout.vcp) v(x1.xout.vbg)
+* floor copy (/tmp only): the three 1 nF capacitors would take hundreds of us to charge from
+* the bias currents, so a first transient runs them at 1 aF, and the measured one starts
+* each at the VSG that it reached there (uic) and holds it until 30 us
+alter @c.x1.xout.cfpo[capacitance] = 1e-18
+alter @c.x1.xout.cfcp[capacitance] = 1e-18
+alter @c.x1.xout.cfbg[capacitance] = 1e-18
+tran 20n 60u 59u uic
+let last = length(time) - 1
+let icpo = v(avdd)[last] - v(x1.xout.po)[last]
+let iccp = v(avdd)[last] - v(x1.xout.vcp)[last]
+let icbg = v(avdd)[last] - v(x1.xout.vbg)[last]
+let ipre = i(Vio)[last] * 1e6
+echo "iout_pre_ua = $&ipre"
+echo "ic_po_v = $&icpo"
+echo "ic_vcp_v = $&iccp"
+echo "ic_vbg_v = $&icbg"
+alter @c.x1.xout.cfpo[capacitance] = 1e-9
+alter @c.x1.xout.cfcp[capacitance] = 1e-9
+alter @c.x1.xout.cfbg[capacitance] = 1e-9
+alter @c.x1.xout.cfpo[ic] = icpo
+alter @c.x1.xout.cfcp[ic] = iccp
+alter @c.x1.xout.cfbg[ic] = icbg
+alter vhpo dc = icpo
+alter vhcp dc = iccp
+alter vhbg dc = icbg
+alter @vfl[pwl] = [ 0 1 30u 1 30.1u 0 ]
 tran 5n 80u 40u 5n uic
 meas tran i0 avg i(Vio) from=50u to=60u
 meas tran i0b avg i(Vio) from=40u to=50u
@@ -150,6 +187,13 @@
     echo "vsg_vbg_1meg_db = $&r"
     let r = db(v(x1.xout.nd)[60] / v(avdd)[60])
     echo "vgs_nd_1meg_db = $&r"
+* floor copy: XO's ripple against AVDD (the copies' VSD) and the capacitors' values in the AC run
+    let r = db((v(avdd)[60] - v(x1.xout.xo)[60]) / v(avdd)[60])
+    echo "vsd_xo_1meg_db = $&r"
+    let r = @c.x1.xout.cfpo[capacitance] * 1e9
+    echo "cfpo_ac_nf = $&r"
+    let r = @c.x1.xout.cfcp[capacitance] * 1e9
+    echo "cfcp_ac_nf = $&r"
     let gap = abs($rt_s - rej_1meg_ac_db)
     if gap > 1
       echo "transient and AC differ by $&gap dB at 1 MHz (no figure)"
```

## Floor with 1 nF on PO, VCP and VBG (rej_1meg_db, psrr_floor)

Each finger at most 10 um wide. IOUT drifted at most 0.006 % over the 10 us before the
ripple in every run; AC and transient agree within 0.09 dB in every run.

| variant | XMKO, XMKT | ng | XMBR, XMBS | tt tran / AC | ss_cold tran / AC | ss_hot tran / AC | ff_hot tran / AC | worst rej_1meg_db | copy / cascode over VDSsat, ss_cold (mV, the lesser of IOUT's and ATEST's) | the same, ss_hot (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| (a) today | 160u/0.5u | 16 | 3.35u | 25.59 / 25.59 | 24.49 / 24.49 | 24.49 / 24.49 | 24.48 / 24.49 | 24.48 | 53.5 / 192.7 | 74.4 / 58.2 |
| (b) W/L 320 | 112u/0.35u | 12 | 3.0u | 29.36 / 29.36 | 28.12 / 28.12 | 28.05 / 28.06 | 28.08 / 28.09 | 28.05 | 53.2 / 191.4 | 78.2 / 52.8 |
| (b) W/L 320 | 41.6u/0.13u | 5 | 1.5u | 38.20 / 38.19 | 34.86 / 34.83 | 37.06 / 37.08 | 37.40 / 37.41 | 34.83 | 54.3 / 179.6 | 112.2 / 8.3 |
| (c) W/L 69 | 24u/0.35u | 3 | 1.75u | 45.90 / 45.82 | 42.09 / 42.00 | 48.16 / 48.19 | 50.53 / 50.57 | 42.00 | 53.9 / 179.0 | 71.3 / 46.6 |
| (c) W/L 69 | 9u/0.13u | 1 | 0.98u | 40.74 / 40.69 | 36.32 / 36.27 | 47.71 / 47.66 | 51.17 / 51.10 | 36.27 | 53.1 / 170.1 | 103.6 / 5.0 |

Share of the 40 dB budget, 10^(-rej_1meg_db/20) / 10^(-40/20) (the plan allows the drain path 40 %):

| variant | tt | ss_cold | ss_hot | ff_hot | AC vs tran, largest gap (dB) |
|---|---|---|---|---|---|
| 160u/0.5u | 526 % | 597 % | 597 % | 597 % | 0.007 |
| 112u/0.35u | 341 % | 393 % | 396 % | 394 % | 0.009 |
| 41.6u/0.13u | 123 % | 181 % | 140 % | 135 % | 0.026 |
| 24u/0.35u | 51 % | 79 % | 39 % | 30 % | 0.089 |
| 9u/0.13u | 92 % | 154 % | 41 % | 28 % | 0.067 |

How far each node follows AVDD at 1 MHz in the same runs (dB; gate nodes: VSG ripple over AVDD's; XO: the copy's VSD ripple):

| variant | PO (tt / ss_cold / ss_hot / ff_hot) | VCP | XO |
|---|---|---|---|
| 160u/0.5u | -69.4 / -69.8 / -73.9 / -75.3 | -77.8 / -81.3 / -79.9 / -78.0 | -49.9 / -49.5 / -48.4 / -51.4 |
| 112u/0.35u | -69.4 / -69.8 / -73.9 / -75.3 | -79.2 / -83.6 / -81.6 / -79.2 | -45.8 / -45.6 / -44.5 / -47.0 |
| 41.6u/0.13u | -69.4 / -69.7 / -73.9 / -75.3 | -82.9 / -90.8 / -87.1 / -81.0 | -28.0 / -28.3 / -27.5 / -27.8 |
| 24u/0.35u | -69.4 / -69.8 / -73.9 / -75.3 | -83.3 / -92.7 / -87.6 / -81.7 | -40.8 / -40.3 / -39.6 / -42.7 |
| 9u/0.13u | -69.3 / -69.7 / -73.9 / -75.3 | -87.7 / -96.5 / -93.7 / -82.2 | -26.6 / -26.9 / -26.0 / -26.8 |

PO at 100 nF (the check on the gate path's residue; VCP and VBG at 1 nF):

| variant | tt tran / AC | ss_cold tran / AC | ss_hot tran / AC | ff_hot tran / AC | PO, ss_cold (dB) | share at ss_cold | share, worst corner |
|---|---|---|---|---|---|---|---|
| 160u/0.5u | not run | 23.85 / 23.85 | not run | not run | -109.7 | 642 % | 642 % |
| 112u/0.35u | not run | 27.21 / 27.22 | not run | not run | -109.7 | 436 % | 436 % |
| 41.6u/0.13u | not run | 34.62 / 34.62 | not run | not run | -109.6 | 186 % | 186 % |
| 24u/0.35u | 44.47 / 44.47 | 43.10 / 43.10 | 43.41 / 43.41 | 44.38 / 44.38 | -109.7 | 70 % | 70 % |
| 9u/0.13u | 45.51 / 45.51 | 40.09 / 40.10 | 46.61 / 46.62 | 48.68 / 48.68 | -109.6 | 99 % | 99 % |

## Budget share

The plan budgets 40 dB at ss_cold as dIOUT/IOUT ≤ 8.8·10⁻³ per volt of ripple, the drain
path ≤ 40 % of it (a floor of 48 dB alone). Share = 10^(-floor/20) / 10^(-40/20); with 1 nF
on PO, in brackets with PO at 100 nF where run (the drain and VSD paths together, added
as the circuit adds them, not apart):

| XMKO, XMKT | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 160u/0.5u | 526 % | 597 % (642 %) | 597 % | 597 % |
| 112u/0.35u | 341 % | 393 % (436 %) | 396 % | 394 % |
| 41.6u/0.13u | 123 % | 181 % (186 %) | 140 % | 135 % |
| 24u/0.35u | 51 % (60 %) | 79 % (70 %) | 39 % (68 %) | 30 % (60 %) |
| 9u/0.13u | 92 % (53 %) | 154 % (99 %) | 41 % (47 %) | 28 % (37 %) |

No cascode reaches 40 % at ss_cold. The best, 24u/0.35u, takes 70 % at ss_cold with PO's residue
removed (79 % with 1 nF on PO), 60 to 70 % over the four corners.

## What the runs show

1. 1 nF straight on PO does not remove the gate path. PO's VSG still follows AVDD at
   -69.7 dB at ss_cold (-74 to -75 dB hot): with gm/I near 20 /V that is about
   6.6·10⁻³ /V, three quarters of the budget, where the plan's gate share asks -76 dB.
   It adds or cancels by corner: 24u/0.35u reads 42.0, 48.2 and 50.5 dB at ss_cold,
   ss_hot and ff_hot with 1 nF on PO, and 43.1, 43.4 and 44.4 dB with 100 nF. The floor
   is the 100 nF figure, 43.1 to 44.5 dB over the four corners. 160u/0.5u with 100 nF
   reads 23.85 dB at ss_cold, the 23.8 dB of doc/attempts/psrr_1meg.md.
2. At L 0.5u and 0.35u the floor follows the cascode's width: 23.85, 27.2 and 43.1 dB at
   ss_cold for 160u, 112u and 24u (PO at 100 nF). W/L 320 at L 0.35u gains only 3.4 dB.
3. At L 0.13u the VSD path takes over. The cascode's own gain is low: XO follows AVDD
   within -26 to -28 dB only, against -40 dB with 24u/0.35u and -49 dB with 160u/0.5u.
   With the copy's gds/I near 0.2 /V (hand runs on 0b72de2, the same copy at the same VSD)
   that alone is about 9·10⁻³ /V (est.), the whole budget. 9u/0.13u reads 40.1 dB at
   ss_cold with PO clean, under 24u/0.35u's 43.1; 41.6u/0.13u 34.6 dB. The review's
   52 dB near 9u/0.13u counted the capacitance only.
4. The 0.13u cascodes have the larger VSG and VDSsat: with the diodes sized for the copy
   at ss_cold, the cascodes keep only 5 to 10 mV over VDSsat at ss_hot, pin 0.7 V.
   24u/0.35u with 1.75u diodes keeps 46.6 mV (ATEST's; IOUT's 48.1) at ss_hot; 1.8u gives
   51.5 mV to the copies at ss_cold and 50.0 mV to the cascodes at ss_hot (margins runs of
   the sweep), the width with 50 mV on both at both corners.
5. For the second design: the drain and VSD paths of 24u/0.35u alone take 60 to 70 % of
   the budget, so the plan's split (drain 40 %, gate 35 %, VSD 25 %) does not hold with
   this output stage; the 30 % left is the gate path's, about -78 dB at the copies' gate
   at ss_cold (est., gm/I 20 /V), added in magnitude.

## Line regulation, test copy and ATEST's off current, 24u/0.35u against today

The design with that cascode and 1.75u diodes, no capacitors, core extracted:
`signoff sim signoff/dowref.toml linereg tcopy --corner tt,ss_cold,ss_hot,ff_hot -j 3 -D analog=COPY`
(160u/0.5u with `--samples 0`; for 24u/0.35u the same command without it, stopped in
tcopy's mismatch samples at tt, so its corner runs are complete and its samples are not
reported).

| | line_reg, diout_pct: tt / ss_cold / ss_hot / ff_hot | test_copy err_pct, worst | atest_off_na (vatest 0.4 / 0.7): tt, ss_hot, ff_hot |
|---|---|---|---|
| 160u/0.5u, 3.35u (today) | 0.324 / 0.226 / 1.361 / 1.223 | 0.192 (ff_hot, 0.7 V) | 0.024 / 0.011, 4.32 / 2.64, 6.43 / 4.38 |
| 24u/0.35u, 1.75u | 0.345 / 0.196 / 1.356 / 1.214 | 0.176 (ff_hot, 0.7 V) | 0.024 / 0.011, 4.32 / 2.64, 6.43 / 4.38 |

ATEST's off current is the same to the digit: with the route off, the copy's current goes
to VSS through XMDN and what reaches ATEST is XMSW's leakage, which the cascode does not
set. Line regulation and the test copy move by hundredths of a point. Not run for the
other four cascodes: startup, loop, top, model and the mismatch rows.
