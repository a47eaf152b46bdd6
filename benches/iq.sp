* dowref iq: quiescent AVDD current less the delivered IOUT (ATEST is off in normal
* mode), from a transient after an AVDD ramp. The leaf cells are wired as in
* analog/dowref.spice, each fed through its own 0 V source so that the current of
* every block is printed too.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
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
Vsc  avdd a_core  0
Vsb  avdd a_bias  0
Vsa  avdd a_amp   0
Vss  avdd a_start 0
Vso  avdd a_out   0
Vsl  avdd a_ctl   0
Xctl   a_ctl dvdd 0 pd_d tsel_d fs_d pd pdb ten tenb fs fsb dowref_ctl
Xcore  a_core 0 pg d1 vb1 vb2 nt nr ve dowref_core
Xbias  a_bias 0 vb2 nt nr ve pd pdb fs fsb dowref_bias
Xamp   a_amp 0 d1 vb2 pg pdb fsb dowref_amp
Xstart a_start 0 pg vb1 pd pdb fs fsb ks dowref_start
Xout   a_out 0 pg iout atest ten tenb pd pdb fs fsb ks dowref_out
* the wiring estimate of the analog top, on the same instance and net names
Vgnd   VSS 0 0
.include analog/dowref_wires.spice
.control
save i(Va) i(Vio) i(Vat) i(Vsc) i(Vsb) i(Vsa) i(Vss) i(Vso) i(Vsl)
tran 20n 80u uic
meas tran ia avg i(Va) from=70u to=80u
meas tran iio avg i(Vio) from=70u to=80u
meas tran iat avg i(Vat) from=70u to=80u
meas tran iio0 avg i(Vio) from=60u to=70u
meas tran ic avg i(Vsc) from=70u to=80u
meas tran ib avg i(Vsb) from=70u to=80u
meas tran iam avg i(Vsa) from=70u to=80u
meas tran ist avg i(Vss) from=70u to=80u
meas tran iot avg i(Vso) from=70u to=80u
meas tran icl avg i(Vsl) from=70u to=80u
let drift = abs(iio - iio0) / abs(iio)
if (iio > 1e-6) and (drift < 0.002)
  let iq_ua = (-ia - iio - iat) * 1e6
  echo "iq_ua = $&iq_ua"
else
  echo "loop dead or not settled: iout = $&iio (no figure)"
end
let core_ua = ic * 1e6
let bias_ua = ib * 1e6
let amp_ua = iam * 1e6
let start_ua = ist * 1e6
let out_less_delivered_ua = (iot - iio - iat) * 1e6
let ctl_ua = icl * 1e6
echo "iq_core_ua = $&core_ua"
echo "iq_bias_ua = $&bias_ua"
echo "iq_amp_ua = $&amp_ua"
echo "iq_start_ua = $&start_ua"
echo "iq_out_ua = $&out_less_delivered_ua"
echo "iq_ctl_ua = $&ctl_ua"
.endc
.end
