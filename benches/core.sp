* dowref core: output current with the drawn dowref_core, IOUT held at 0.55 V
* As benches/iout.sp, on nodes only (an extraction renumbers the core's devices). The
* other leaf cells are the schematics, included here; dowref_core comes from the
* configuration. iout_ua is printed only when the loop runs and has settled.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
.include analog/dowref_bias.spice
.include analog/dowref_amp.spice
.include analog/dowref_start.spice
.include analog/dowref_out.spice
.include analog/dowref_ctl.spice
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
save i(Vio) v(x1.nt) v(x1.d1) v(x1.vb2) v(x1.vb1)
tran 100n 80u uic
meas tran ia avg i(Vio) from=60u to=70u
meas tran ib avg i(Vio) from=70u to=80u
let drift = abs(ia - ib) / abs(ib)
if (ib > 1e-6) and (drift < 0.002)
  let iout_ua = ib * 1e6
  echo "iout_ua = $&iout_ua"
else
  echo "loop dead or not settled: ib = $&ib, drift = $&drift (no figure)"
end
meas tran vnt avg v(x1.nt) from=70u to=80u
meas tran vd1 avg v(x1.d1) from=70u to=80u
meas tran vb2 avg v(x1.vb2) from=70u to=80u
meas tran vb1 avg v(x1.vb1) from=70u to=80u
let vnt_mv = vnt * 1000
let vb1_mv = vb1 * 1000
let vd1_vb2_mv = (vd1 - vb2) * 1000
echo "vnt_mv = $&vnt_mv"
echo "vb1_mv = $&vb1_mv"
echo "vd1_vb2_mv = $&vd1_vb2_mv"
.endc
.end
