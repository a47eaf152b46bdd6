* dowref macro: output current of the whole analog macro extracted flat, IOUT at 0.55 V
* As benches/iout.sp on the macro's own extraction (nodes only, flat names x1.xcell_node);
* the mode pins from the kit's buffers on DVDD. iout_ua only from a running, settled loop.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
Va   avdd   0 pwl(0 0 10u {vdd})
Vd   dvdd   0 pwl(0 0 10u {dvdd})
Vpd  pd_in   0 0
Vts  tsel_in 0 0
Vfs  fs_in   0 0
Xbpd pd_d   pd_in   dvdd 0 sg13g2_buf_1
Xbts tsel_d tsel_in dvdd 0 sg13g2_buf_1
Xbfs fs_d   fs_in   dvdd 0 sg13g2_buf_1
Vio  iout   0 0.55
Vat  atest  0 0.55
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref
.control
save i(Vio) v(x1.xout_byd)
tran 100n 115u uic
* windows as in benches/iout.sp: 40 us or more after the bypass opens
let topen_us = vecmax(time * (v(x1.xout_byd) gt 0.5)) * 1e6
echo "bypass_open_us = $&topen_us"
meas tran ia avg i(Vio) from=95u to=105u
meas tran ib avg i(Vio) from=105u to=115u
let drift = abs(ia - ib) / abs(ib)
if (ib > 1e-6) and (drift < 0.002) and (topen_us < 55)
  let iout_ua = ib * 1e6
  echo "iout_ua = $&iout_ua"
else
  echo "loop dead or not settled: ib = $&ib, drift = $&drift (no figure)"
end
.endc
.end
