* dowref startup: from AVDD passing 1.14 V until IOUT stays within 5 % of its final value
* DVDD stays at 0 (the DVDD sense holds normal mode); final value: the last 10 us of 60.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
.csparam tend = {tramp + 60u}
.csparam tfin = {tramp + 50u}
Va   avdd   0 pwl(0 0 {tramp} {vdd})
Vd   dvdd   0 0
Vpd  pd_in   0 0
Vts  tsel_in 0 0
Vfs  fs_in   0 0
* PD_D, TSEL_D, FS_D from the kit's buffers on DVDD (0 here: DVDD absent)
Xbpd pd_d   pd_in   dvdd 0 sg13g2_buf_1
Xbts tsel_d tsel_in dvdd 0 sg13g2_buf_1
Xbfs fs_d   fs_in   dvdd 0 sg13g2_buf_1
Vio  iout   0 0.55
Vat  atest  0 0.55
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref_est
.control
save i(Vio) v(avdd)
tran 10n $&tend uic
meas tran ifin avg i(Vio) from=$&tfin to=$&tend
meas tran ipk max i(Vio)
meas tran t114 when v(avdd)=1.1399 rise=1
let err = abs(i(Vio) - ifin) - 0.05 * abs(ifin)
* err > 0: outside the 5 % band. The last time it leaves the band downwards is the
* settling instant; if it never was outside after t114, it settled before.
meas tran tout when err=0 fall=last
if (ifin > 1e-6)
  let ts = tout - t114
  if ts < 0
    let ts = 0
  end
  let tsettle_us = ts * 1e6
  let ifin_ua = ifin * 1e6
  echo "tsettle_us = $&tsettle_us"
  echo "ifinal_ua = $&ifin_ua"
  let peak_over_final = ipk / ifin
  echo "peak_over_final = $&peak_over_final"
else
  echo "loop dead: ifin = $&ifin (no figure)"
end
.endc
.end
