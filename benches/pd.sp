* dowref pd: analog-rail current in power-down, from a transient
* AVDD and DVDD ramp up together with PD_D high (the controller in mode 01); the
* AVDD current is averaged over the last 20 us of 100 us, once the gate and
* junction charges have settled. IOUT and ATEST are held at 0.55 V. A transient that
* stops short of 100 us prints no figure (an average past its end reads 0).
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
Va   avdd   0 pwl(0 0 10u {vdd})
Vd   dvdd   0 pwl(0 0 10u {dvdd})
Vpd  pd_in   0 pwl(0 0 10u {dvdd})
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
save i(Va) i(Vio)
tran 50n 100u uic
meas tran ia avg i(Va) from=80u to=100u
meas tran iio avg i(Vio) from=80u to=100u
let tlast = time[length(time) - 1]
if tlast < 99.9e-6
  echo "transient ended at $&tlast s, short of 100 us (no figure)"
else
  let ipd_na = -ia * 1e9
  let iout_pd_na = iio * 1e9
  echo "ipd_na = $&ipd_na"
  echo "iout_in_pd_na = $&iout_pd_na"
end
.endc
.end
