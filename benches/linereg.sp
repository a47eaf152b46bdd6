* dowref linereg: IOUT change as AVDD steps from 1.14 to 1.32 V, IOUT at 0.55 V
* The bench sets the analog rail itself: a 10 us ramp to 1.14 V starts the loop, then AVDD
* steps to 1.32 V at 115 us. Both currents are averaged once settled; a dead or moving
* loop prints no figure.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
Va   avdd   0 pwl(0 0 10u 1.14 115u 1.14 116u 1.32)
Vd   dvdd   0 pwl(0 0 10u {dvdd})
Vpd  pd_in   0 0
Vts  tsel_in 0 0
Vfs  fs_in   0 0
* PD_D, TSEL_D, FS_D from the kit's buffers on DVDD
Xbpd pd_d   pd_in   dvdd 0 sg13g2_buf_1
Xbts tsel_d tsel_in dvdd 0 sg13g2_buf_1
Xbfs fs_d   fs_in   dvdd 0 sg13g2_buf_1
Vio  iout   0 0.55
Vat  atest  0 0.55
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref_est
.control
save i(Vio) v(x1.xout.byd)
tran 20n 175u uic
* the bypass opens when byd falls: the last instant with byd high (the run's end if it
* never fell); the windows start 40 us after it or later (it opens by about 50 us after
* the 10 us ramp): 38 us are five of the filter's time constants at ss_hot (7.6 us)
let topen_us = vecmax(time * (v(x1.xout.byd) gt 0.5)) * 1e6
echo "bypass_open_us = $&topen_us"
meas tran ilo avg i(Vio) from=105u to=115u
meas tran ilo0 avg i(Vio) from=95u to=105u
meas tran ihi avg i(Vio) from=165u to=175u
meas tran ihi0 avg i(Vio) from=155u to=165u
let dlo = abs(ilo - ilo0) / abs(ilo)
let dhi = abs(ihi - ihi0) / abs(ihi)
if (ilo > 1e-6) and (ihi > 1e-6) and (dlo < 0.001) and (dhi < 0.001) and (topen_us < 55)
  let diout_pct = abs(ihi - ilo) / ilo * 100
  let ilo_ua = ilo * 1e6
  let ihi_ua = ihi * 1e6
  echo "diout_pct = $&diout_pct"
  echo "iout_114_ua = $&ilo_ua"
  echo "iout_132_ua = $&ihi_ua"
else
  echo "loop dead or not settled: ilo = $&ilo, ihi = $&ihi (no figure)"
end
.endc
.end
