* dowref psrr: relative rejection of IOUT at 1 MHz, (dVDD/VDD)/(dIout/Iout)
* Measured in the time domain: AVDD ramps up in 1 us (with a 10 us ramp the first
* start-up left the ss_hot loop still creeping at 60 us, doc/failures.md F5) and the
* loop settles, then a 10 mV, 1 MHz sine rides on AVDD from 60 us; the peak-to-peak
* IOUT over ten periods (70 to 80 us) against the 20 mV peak-to-peak of AVDD gives
* the rejection. A transient needs no operating point (which the kit's bipolars made fail at -40 C) and
* cannot land on the dead solution. A dead or moving loop prints no figure.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include analog/dowref.spice
.csparam vdd_v = {vdd}
Va   avdd0  0 pwl(0 0 1u {vdd})
Vr   avdd avdd0 sin(0 10m 1meg 60u)
Vd   dvdd   0 pwl(0 0 1u {dvdd})
Vpd  pd_d   0 0
Vts  tsel_d 0 0
Vfs  fs_d   0 0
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
