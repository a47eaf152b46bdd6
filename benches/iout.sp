* dowref iout: output current, IOUT at 0.55 V, with the margins seen at nodes
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
Va   avdd   0 pwl(0 0 10u {vdd})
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
save i(Vio) v(avdd) v(x1.nt) v(x1.d1) v(x1.vb2) v(x1.vb1) v(x1.pg) v(x1.nr) v(x1.xamp.cs) v(x1.xout.byd)
tran 100n 115u uic
* the bypass opens when byd falls: the last instant with byd high (the run's end if it
* never fell); the windows start 40 us after it or later (it opens by about 50 us after
* the 10 us ramp): 38 us are five of the filter's time constants at ss_hot (7.6 us)
let topen_us = vecmax(time * (v(x1.xout.byd) gt 0.5)) * 1e6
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
meas tran vnt avg v(x1.nt) from=105u to=115u
meas tran vd1 avg v(x1.d1) from=105u to=115u
meas tran vb2 avg v(x1.vb2) from=105u to=115u
meas tran vb1 avg v(x1.vb1) from=105u to=115u
meas tran vpg avg v(x1.pg) from=105u to=115u
meas tran vnr avg v(x1.nr) from=105u to=115u
meas tran vcs avg v(x1.xamp.cs) from=105u to=115u
meas tran avdd avg v(avdd) from=105u to=115u
let vnt_mv = vnt * 1000
let vb1_mv = vb1 * 1000
let vd1_vb2_mv = (vd1 - vb2) * 1000
let vsd_m5_mv = (avdd - vb1) * 1000
let vsg_pg_mv = (avdd - vpg) * 1000
let amp_tail_mv = vcs * 1000
echo "vnt_mv = $&vnt_mv"
echo "vb1_mv = $&vb1_mv"
echo "vd1_vb2_mv = $&vd1_vb2_mv"
echo "vsd_m5_mv = $&vsd_m5_mv"
echo "vsg_pg_mv = $&vsg_pg_mv"
let vb2_nr_mv = (vb2 - vnr) * 1000
echo "vb2_nr_mv = $&vb2_nr_mv"
echo "amp_tail_mv = $&amp_tail_mv"
.endc
.end
