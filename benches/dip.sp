* dowref dip: running, AVDD falls to vdip for tdip and comes back; from AVDD passing
* 1.14 V on the way back up until IOUT stays within 5 % of its final value (the last
* 10 us of 60 after the dip). Edges of tedge; DVDD at 0, as in startup.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
.param vdip = 0.5
.param tdip = 20u
.param tedge = 1u
* the dip starts at 40 us, 28 us after the slowest row start-up has settled
.csparam tdn = 40u
.csparam tup = {40u + 2 * tedge + tdip}
.csparam tend = {40u + 2 * tedge + tdip + 60u}
.csparam tfin = {40u + 2 * tedge + tdip + 50u}
Va   avdd   0 pwl(0 0 1u {vdd} 40u {vdd} {40u + tedge} {vdip} {40u + tedge + tdip} {vdip}
+ {40u + 2 * tedge + tdip} {vdd})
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
meas tran ibef avg i(Vio) from=30u to=$&tdn
meas tran ifin avg i(Vio) from=$&tfin to=$&tend
meas tran ipk max i(Vio) from=$&tdn to=$&tend
meas tran imin min i(Vio) from=$&tdn to=$&tup
meas tran t114 when v(avdd)=1.1399 rise=2
let err = abs(i(Vio) - ifin) - 0.05 * abs(ifin)
* err > 0: outside the 5 % band; the dip itself takes IOUT out of it (imin shows by how
* much), so the last fall is the settling instant; before t114 it counts as 0
meas tran tout when err=0 fall=last
let tlast = time[length(time) - 1]
if tlast < tend - 1e-7
  echo "transient ended at $&tlast s, short of $&tend s (no figure)"
else
  if (ibef > 1e-6) and (ifin > 1e-6)
    let ts = tout - t114
    if ts < 0
      let ts = 0
    end
    let tsettle_us = ts * 1e6
    let ifin_ua = ifin * 1e6
    let ibefore_ua = ibef * 1e6
    let imin_over_final = imin / ifin
    let peak_over_final = ipk / ifin
    echo "tsettle_us = $&tsettle_us"
    echo "ifinal_ua = $&ifin_ua"
    echo "ibefore_ua = $&ibefore_ua"
    echo "imin_over_final = $&imin_over_final"
    echo "peak_over_final = $&peak_over_final"
  else
    echo "loop dead: before the dip $&ibef A, after it $&ifin A (no figure)"
  end
end
.endc
.end
