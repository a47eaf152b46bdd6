* dowref psrr: relative rejection of IOUT at 1 MHz, (dVDD/VDD)/(dIout/Iout)
* 10 mV at 1 MHz on AVDD from 60 us; IOUT peak-to-peak over 70 to 80 us. AVDD ramps
* in 1 us: after a 10 us ramp the ss_hot loop still crept at 60 us (doc/failures.md, F5)
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
.csparam vdd_v = {vdd}
Va   avdd0  0 pwl(0 0 1u {vdd})
Vr   avdd avdd0 sin(0 10m 1meg 60u)
Vd   dvdd   0 pwl(0 0 1u {dvdd})
Vpd  pd_in   0 0
Vts  tsel_in 0 0
Vfs  fs_in   0 0
* PD_D, TSEL_D, FS_D from the kit's buffers on DVDD
Xbpd pd_d   pd_in   dvdd 0 sg13g2_buf_1
Xbts tsel_d tsel_in dvdd 0 sg13g2_buf_1
Xbfs fs_d   fs_in   dvdd 0 sg13g2_buf_1
Vio  iout   0 0.55
Vat  atest  0 0.55
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref
.control
save i(Vio) v(avdd)
tran 5n 80u uic
meas tran i0 avg i(Vio) from=50u to=60u
meas tran i0b avg i(Vio) from=40u to=50u
meas tran ipp pp i(Vio) from=70u to=80u
meas tran vpp pp v(avdd) from=70u to=80u
let drift = abs(i0 - i0b) / abs(i0)
if (i0 > 1e-6) and (drift < 0.002)
  let rej_1meg_db = 20 * log10((vpp / vdd_v) / (ipp / i0))
  let iout_ua = i0 * 1e6
  let ripple_na = ipp * 1e9
  echo "rej_1meg_db = $&rej_1meg_db"
  echo "iout_ua = $&iout_ua"
  echo "iout_ripple_pp_na = $&ripple_na"
else
  echo "loop dead or not settled: i0 = $&i0 (no figure)"
end
.endc
.end
