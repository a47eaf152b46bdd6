* dowref psrr: relative rejection of IOUT at 1 MHz, (dVDD/VDD)/(dIout/Iout), from
* an AC run about the operating point. The operating point's Iout is printed beside
* a transient's (AVDD ramp); if they differ by more than 2 % the operating point is
* a false solution and no figure is printed.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include analog/dowref.spice
.csparam vdd_v = {vdd}
Va   avdd   0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
Vd   dvdd   0 dc {dvdd} pwl(0 0 10u {dvdd})
Vpd  pd_d   0 0
Vts  tsel_d 0 0
Vfs  fs_d   0 0
Vio  iout   0 0.55
Vat  atest  0 0.55
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref
.control
save i(Vio) v(avdd)
op
let iop = i(Vio)
set iop_s = "$&iop"
ac dec 20 1k 100meg
let rej = db(v(avdd) / vdd_v) - db(i(Vio) / $iop_s)
meas ac rej_1meg find rej at=1meg
meas ac rej_10k find rej at=10k
set r1_s = "$&rej_1meg"
set r2_s = "$&rej_10k"
tran 20n 80u
meas tran itr avg i(Vio) from=70u to=80u
let iop_ua = $iop_s * 1e6
let itr_ua = itr * 1e6
echo "iout_op_ua = $&iop_ua"
echo "iout_tran_ua = $&itr_ua"
let dev = abs($iop_s - itr) / itr
if (itr > 1e-6) and (dev < 0.02)
  echo "rej_1meg_db = $r1_s"
  echo "rej_10k_db = $r2_s"
else
  echo "operating point differs from the transient (no figure)"
end
.endc
.end
