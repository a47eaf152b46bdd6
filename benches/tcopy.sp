* dowref tcopy: the ATEST copy against IOUT, route mode (TSEL_D high), IOUT at
* 0.55 V and ATEST at vatest (0.4 and 0.7 V by the row). A dead or moving loop
* prints no figure. The copies' and cascodes' saturation margins are in benches/margins.sp,
* whose device probes need the schematic; here the ATEST switch's drop, from its nodes.
* TSEL_D falls at 116 us: ATEST's current with the route off (atest_off_na) over 145 to
* 155 us, printed only when it moved under 2 % (or 0.1 nA) since 135 to 145 us.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
Va   avdd   0 pwl(0 0 10u {vdd})
Vd   dvdd   0 pwl(0 0 10u {dvdd})
Vpd  pd_in   0 0
Vts  tsel_in 0 pwl(0 0 10u {dvdd} 116u {dvdd} 116.1u 0)
Vfs  fs_in   0 0
* PD_D, TSEL_D, FS_D from the kit's buffers on DVDD
Xbpd pd_d   pd_in   dvdd 0 sg13g2_buf_1
Xbts tsel_d tsel_in dvdd 0 sg13g2_buf_1
Xbfs fs_d   fs_in   dvdd 0 sg13g2_buf_1
Vio  iout   0 0.55
Vat  atest  0 {vatest}
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref_est
.control
save i(Vio) i(Vat) v(x1.xout.kt) v(atest) v(x1.xout.byd)
tran 100n 155u uic
* the bypass opens when byd falls: the last instant with byd high (the run's end if it
* never fell); the windows start 40 us after it or later (it opens by about 50 us after
* the 10 us ramp): 38 us are five of the filter's time constants at ss_hot (7.6 us)
let topen_us = vecmax(time * (v(x1.xout.byd) gt 0.5)) * 1e6
echo "bypass_open_us = $&topen_us"
meas tran io avg i(Vio) from=105u to=115u
meas tran io0 avg i(Vio) from=95u to=105u
meas tran iat avg i(Vat) from=105u to=115u
let drift = abs(io - io0) / abs(io)
if (io > 1e-6) and (drift < 0.002) and (topen_us < 55)
  let err_pct = abs(iat - io) / io * 100
  let iat_ua = iat * 1e6
  let io_ua = io * 1e6
  echo "err_pct = $&err_pct"
  echo "iatest_ua = $&iat_ua"
  echo "iout_ua = $&io_ua"
else
  echo "loop dead or not settled: io = $&io (no figure)"
end
* the ATEST switch's drop, taken from the cascode's room
meas tran v_kt find v(x1.xout.kt) at=115u
meas tran v_at find v(atest) at=115u
let vsd_xmsw_mv = (v_kt - v_at) * 1000
echo "vsd_xmsw_mv = $&vsd_xmsw_mv"
* route off
meas tran iaf avg i(Vat) from=145u to=155u
meas tran iaf0 avg i(Vat) from=135u to=145u
let tlast = time[length(time) - 1]
if tlast < 154.9e-6
  echo "transient ended at $&tlast s, short of 155 us (no off figure)"
else
  let tol = 0.02 * abs(iaf)
  if tol < 1e-10
    let tol = 1e-10
  end
  if abs(iaf - iaf0) < tol
    let atest_off_na = iaf * 1e9
    echo "atest_off_na = $&atest_off_na"
  else
    echo "ATEST's off current still moving: $&iaf0 then $&iaf A (no figure)"
  end
end
.endc
.end
