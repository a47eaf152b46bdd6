* dowref iout: output current at the corner's supply and temperature, IOUT at 0.55 V
* The loop starts from an AVDD ramp (DVDD comes up with it, controller in normal
* mode). iout_ua is printed only when the loop runs and has settled: a dead loop or a
* run still moving prints no figure, so sign-off reports it rather than a zero.
* Margins printed beside it (design review R1, R3): V(NT), V(D1) - V(VB2), VB1, the
* VSD of M5 (AVDD - VB1) and its margin over the kit's VDSsat, the tail ratio error
* of M10 against 2*M9, the amplifier's tail node.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include analog/dowref.spice
Va   avdd   0 pwl(0 0 10u {vdd})
Vd   dvdd   0 pwl(0 0 10u {dvdd})
Vpd  pd_d   0 0
Vts  tsel_d 0 0
Vfs  fs_d   0 0
Vio  iout   0 0.55
Vat  atest  0 0.55
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref
* uic: every source is at 0 V at t=0, so the run starts from the all-zero state with
* no operating point solved (at zero bias the npn13G2 self-heating node stalled it).
.control
save i(Vio) v(avdd) v(x1.nt) v(x1.d1) v(x1.vb2) v(x1.vb1) v(x1.pg) v(x1.nb) v(x1.xamp.cs) @n.x1.xbias.xm9.nsg13_lv_nmos[ids] @n.x1.xbias.xm10a.nsg13_lv_nmos[ids] @n.x1.xbias.xm10b.nsg13_lv_nmos[ids] @n.x1.xcore.xm5.nsg13_lv_pmos[vdss]
tran 20n 80u uic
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
meas tran vpg avg v(x1.pg) from=70u to=80u
meas tran vcs avg v(x1.xamp.cs) from=70u to=80u
meas tran avdd avg v(avdd) from=70u to=80u
meas tran vdss5 avg @n.x1.xcore.xm5.nsg13_lv_pmos[vdss] from=70u to=80u
meas tran i9 avg @n.x1.xbias.xm9.nsg13_lv_nmos[ids] from=70u to=80u
meas tran i10a avg @n.x1.xbias.xm10a.nsg13_lv_nmos[ids] from=70u to=80u
meas tran i10b avg @n.x1.xbias.xm10b.nsg13_lv_nmos[ids] from=70u to=80u
let vnt_mv = vnt * 1000
let vb1_mv = vb1 * 1000
let vd1_vb2_mv = (vd1 - vb2) * 1000
let vsd_m5_mv = (avdd - vb1) * 1000
let vsg_mv = (avdd - vpg) * 1000
let vcs_mv = vcs * 1000
let tail_err_pct = ((i10a + i10b) / (2 * i9) - 1) * 100
echo "vnt_mv = $&vnt_mv"
echo "vb1_mv = $&vb1_mv"
echo "vd1_vb2_mv = $&vd1_vb2_mv"
echo "vsd_m5_mv = $&vsd_m5_mv"
let m5_margin_mv = vsd_m5_mv - abs(vdss5) * 1000
echo "vsd_m5_over_sat_mv = $&m5_margin_mv"
echo "vsg_pg_mv = $&vsg_mv"
echo "amp_tail_node_mv = $&vcs_mv"
echo "tail_err_pct = $&tail_err_pct"
.endc
.end
