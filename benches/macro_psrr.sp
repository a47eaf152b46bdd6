* dowref macro psrr: the rejection curve on the macro's extraction, AC from 1 kHz to 10 MHz
* (the datasheet's figure; no row). As the AC part of benches/psrr.sp: the operating point
* from the settled transient's last node voltages (flat names of the extraction).
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.csparam vdd_v = {vdd}
Va   avdd   0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
Vd   dvdd   0 dc {dvdd} pwl(0 0 1u {dvdd})
Vpd  pd_in   0 0
Vts  tsel_in 0 0
Vfs  fs_in   0 0
Xbpd pd_d   pd_in   dvdd 0 sg13g2_buf_1
Xbts tsel_d tsel_in dvdd 0 sg13g2_buf_1
Xbfs fs_d   fs_in   dvdd 0 sg13g2_buf_1
Vio  iout   0 0.55
Vat  atest  0 0.55
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref
.param g_pg=0 g_d1=0 g_vb1=0 g_vb2=0 g_nt=0 g_nr=0 g_ve=0 g_po=0 g_nd=0 g_vcp=0
.param g_pf=0 g_p1=0 g_vbg=0 g_tm=0
.nodeset v(x1.pg)={g_pg} v(x1.d1)={g_d1} v(x1.vb1)={g_vb1} v(x1.vb2)={g_vb2} v(x1.nt)={g_nt}
+ v(x1.nr)={g_nr} v(x1.ve)={g_ve} v(x1.xout_po)={g_po} v(x1.xout_nd)={g_nd} v(x1.xout_vcp)={g_vcp}
+ v(x1.xout_pf)={g_pf} v(x1.xout_p1)={g_p1} v(x1.xout_vbg)={g_vbg} v(x1.xout_tm)={g_tm}
.control
save i(Vio) v(avdd) v(x1.pg) v(x1.d1) v(x1.vb1) v(x1.vb2) v(x1.nt) v(x1.nr) v(x1.ve)
+ v(x1.xout_po) v(x1.xout_nd) v(x1.xout_vcp) v(x1.xout_pf) v(x1.xout_p1) v(x1.xout_vbg)
+ v(x1.xout_tm) v(x1.xout_byd)
tran 20n 95u uic
meas tran i0 avg i(Vio) from=85u to=95u
meas tran i0b avg i(Vio) from=75u to=85u
let drift = abs(i0 - i0b) / abs(i0)
let last = length(time) - 1
let byd = v(x1.xout_byd)[last]
* windows as in benches/psrr.sp: a later opening than 35 us gives no figure
let topen_us = vecmax(time * (v(x1.xout_byd) gt 0.5)) * 1e6
echo "bypass_open_us = $&topen_us"
if (i0 < 1e-6) or (drift > 0.002) or (byd > 0.5) or (topen_us > 35)
  echo "loop dead, bypass shut or late, or not settled: i0 = $&i0, drift $&drift (no figure)"
else
  let g = v(x1.pg)[last]
  alterparam g_pg = $&g
  let g = v(x1.d1)[last]
  alterparam g_d1 = $&g
  let g = v(x1.vb1)[last]
  alterparam g_vb1 = $&g
  let g = v(x1.vb2)[last]
  alterparam g_vb2 = $&g
  let g = v(x1.nt)[last]
  alterparam g_nt = $&g
  let g = v(x1.nr)[last]
  alterparam g_nr = $&g
  let g = v(x1.ve)[last]
  alterparam g_ve = $&g
  let g = v(x1.xout_po)[last]
  alterparam g_po = $&g
  let g = v(x1.xout_nd)[last]
  alterparam g_nd = $&g
  let g = v(x1.xout_vcp)[last]
  alterparam g_vcp = $&g
  let g = v(x1.xout_pf)[last]
  alterparam g_pf = $&g
  let g = v(x1.xout_p1)[last]
  alterparam g_p1 = $&g
  let g = v(x1.xout_vbg)[last]
  alterparam g_vbg = $&g
  let g = v(x1.xout_tm)[last]
  alterparam g_tm = $&g
  set i0_s = "$&i0"
  reset
* reltol 1e-3 and 1 Tohm on every node, as the psrr deck's operating point (doc/failures.md, F12)
  option reltol=1e-3 rshunt=1e12
  op
  let iop = i(Vio)
  let dop = abs(iop - $i0_s) / $i0_s
  if dop > 0.005
    echo "operating point differs from the transient by more than 0.5 %: no AC figure"
  else
    set iop_s = "$&iop"
    ac dec 20 1k 10meg
    let rej = db((v(avdd) / vdd_v) / (i(Vio) / $iop_s))
    wrdata rejection.txt rej
    let r = rej[60]
    echo "rej_1meg_ac_db = $&r"
    let r = vecmin(rej)
    echo "rej_min_db = $&r"
* how far each gate's source-referred voltage follows AVDD at 1 MHz
    let r = db((v(avdd)[60] - v(x1.pg)[60]) / v(avdd)[60])
    echo "vsg_pg_1meg_db = $&r"
    let r = db((v(avdd)[60] - v(x1.xout_po)[60]) / v(avdd)[60])
    echo "vsg_po_1meg_db = $&r"
    let r = db((v(avdd)[60] - v(x1.xout_pf)[60]) / v(avdd)[60])
    echo "vsg_pf_1meg_db = $&r"
    let r = db((v(avdd)[60] - v(x1.xout_vcp)[60]) / v(avdd)[60])
    echo "vsg_vcp_1meg_db = $&r"
    let r = db(v(x1.xout_nd)[60] / v(avdd)[60])
    echo "vgs_nd_1meg_db = $&r"
  end
end
.endc
.end
