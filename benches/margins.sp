* dowref margins: VDS over the kit's VDSsat and branch currents, IOUT and ATEST at 0.7 V
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
Va   avdd   0 pwl(0 0 10u {vdd})
Vd   dvdd   0 pwl(0 0 10u {dvdd})
Vpd  pd_in   0 0
Vts  tsel_in 0 pwl(0 0 10u {dvdd})
Vfs  fs_in   0 0
* PD_D, TSEL_D, FS_D from the kit's buffers on DVDD
Xbpd pd_d   pd_in   dvdd 0 sg13g2_buf_1
Xbts tsel_d tsel_in dvdd 0 sg13g2_buf_1
Xbfs fs_d   fs_in   dvdd 0 sg13g2_buf_1
Vio  iout   0 0.7
Vat  atest  0 0.7
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref_est
.control
save @n.x1.xout.xnd.nsg13_lv_nmos[ids] @n.x1.xout.xnd.nsg13_lv_nmos[vdss] @n.x1.xout.xnd.nsg13_lv_nmos[vds] @n.x1.xcore.xm3.nsg13_lv_pmos[vds] @n.x1.xcore.xm3.nsg13_lv_pmos[vdss] @n.x1.xcore.xm3.nsg13_lv_pmos[ids] @n.x1.xcore.xm4.nsg13_lv_pmos[vds] @n.x1.xcore.xm4.nsg13_lv_pmos[vdss] @n.x1.xcore.xm4.nsg13_lv_pmos[ids] @n.x1.xcore.xm5.nsg13_lv_pmos[vds] @n.x1.xcore.xm5.nsg13_lv_pmos[vdss] @n.x1.xcore.xm5.nsg13_lv_pmos[ids] @n.x1.xcore.xm7.nsg13_lv_pmos[vds] @n.x1.xcore.xm7.nsg13_lv_pmos[vdss] @n.x1.xcore.xm7.nsg13_lv_pmos[ids] @n.x1.xout.xmh.nsg13_lv_pmos[vds] @n.x1.xout.xmh.nsg13_lv_pmos[vdss] @n.x1.xout.xmh.nsg13_lv_pmos[ids] @n.x1.xout.xpo.nsg13_hv_pmos[vds] @n.x1.xout.xpo.nsg13_hv_pmos[vdss] @n.x1.xout.xpo.nsg13_hv_pmos[ids] @n.x1.xout.xmco.nsg13_hv_pmos[vds] @n.x1.xout.xmco.nsg13_hv_pmos[vdss] @n.x1.xout.xmco.nsg13_hv_pmos[ids] @n.x1.xout.xmko.nsg13_lv_pmos[vds] @n.x1.xout.xmko.nsg13_lv_pmos[vdss] @n.x1.xout.xmko.nsg13_lv_pmos[ids] @n.x1.xout.xmct.nsg13_hv_pmos[vds] @n.x1.xout.xmct.nsg13_hv_pmos[vdss] @n.x1.xout.xmct.nsg13_hv_pmos[ids] @n.x1.xout.xmkt.nsg13_lv_pmos[vds] @n.x1.xout.xmkt.nsg13_lv_pmos[vdss] @n.x1.xout.xmkt.nsg13_lv_pmos[ids] @n.x1.xcore.xm1a.nsg13_lv_nmos[vds] @n.x1.xcore.xm1a.nsg13_lv_nmos[vdss] @n.x1.xcore.xm1a.nsg13_lv_nmos[ids] @n.x1.xcore.xm2a.nsg13_lv_nmos[vds] @n.x1.xcore.xm2a.nsg13_lv_nmos[vdss] @n.x1.xcore.xm2a.nsg13_lv_nmos[ids] @n.x1.xbias.xm9.nsg13_lv_nmos[vds] @n.x1.xbias.xm9.nsg13_lv_nmos[vdss] @n.x1.xbias.xm9.nsg13_lv_nmos[ids] @n.x1.xbias.xm10a.nsg13_lv_nmos[vds] @n.x1.xbias.xm10a.nsg13_lv_nmos[vdss] @n.x1.xbias.xm10a.nsg13_lv_nmos[ids] @n.x1.xamp.xmt.nsg13_lv_nmos[vds] @n.x1.xamp.xmt.nsg13_lv_nmos[vdss] @n.x1.xamp.xmt.nsg13_lv_nmos[ids] @n.x1.xamp.xma.nsg13_lv_nmos[vds] @n.x1.xamp.xma.nsg13_lv_nmos[vdss] @n.x1.xamp.xma.nsg13_lv_nmos[ids] @n.x1.xout.xnc.nsg13_lv_nmos[vds] @n.x1.xout.xnc.nsg13_lv_nmos[vdss] @n.x1.xout.xnc.nsg13_lv_nmos[ids] @n.x1.xbias.xm10b.nsg13_lv_nmos[ids]
tran 50n 80u uic
let tlast = time[length(time) - 1]
if tlast < 79.9e-6
  echo "transient ended at $&tlast s (no figure)"
  quit
end
meas tran m3_vds find @n.x1.xcore.xm3.nsg13_lv_pmos[vds] at=80u
meas tran m3_vdss find @n.x1.xcore.xm3.nsg13_lv_pmos[vdss] at=80u
meas tran m3_ids find @n.x1.xcore.xm3.nsg13_lv_pmos[ids] at=80u
let sat_m3_mv = (abs(m3_vds) - abs(m3_vdss)) * 1000
let ids_m3_ua = abs(m3_ids) * 1e6
echo "sat_m3_mv = $&sat_m3_mv"
echo "ids_m3_ua = $&ids_m3_ua"
meas tran m4_vds find @n.x1.xcore.xm4.nsg13_lv_pmos[vds] at=80u
meas tran m4_vdss find @n.x1.xcore.xm4.nsg13_lv_pmos[vdss] at=80u
meas tran m4_ids find @n.x1.xcore.xm4.nsg13_lv_pmos[ids] at=80u
let sat_m4_mv = (abs(m4_vds) - abs(m4_vdss)) * 1000
let ids_m4_ua = abs(m4_ids) * 1e6
echo "sat_m4_mv = $&sat_m4_mv"
echo "ids_m4_ua = $&ids_m4_ua"
meas tran m5_vds find @n.x1.xcore.xm5.nsg13_lv_pmos[vds] at=80u
meas tran m5_vdss find @n.x1.xcore.xm5.nsg13_lv_pmos[vdss] at=80u
meas tran m5_ids find @n.x1.xcore.xm5.nsg13_lv_pmos[ids] at=80u
let sat_m5_mv = (abs(m5_vds) - abs(m5_vdss)) * 1000
let ids_m5_ua = abs(m5_ids) * 1e6
echo "sat_m5_mv = $&sat_m5_mv"
echo "ids_m5_ua = $&ids_m5_ua"
meas tran m7_vds find @n.x1.xcore.xm7.nsg13_lv_pmos[vds] at=80u
meas tran m7_vdss find @n.x1.xcore.xm7.nsg13_lv_pmos[vdss] at=80u
meas tran m7_ids find @n.x1.xcore.xm7.nsg13_lv_pmos[ids] at=80u
let sat_m7_mv = (abs(m7_vds) - abs(m7_vdss)) * 1000
let ids_m7_ua = abs(m7_ids) * 1e6
echo "sat_m7_mv = $&sat_m7_mv"
echo "ids_m7_ua = $&ids_m7_ua"
meas tran mh_vds find @n.x1.xout.xmh.nsg13_lv_pmos[vds] at=80u
meas tran mh_vdss find @n.x1.xout.xmh.nsg13_lv_pmos[vdss] at=80u
meas tran mh_ids find @n.x1.xout.xmh.nsg13_lv_pmos[ids] at=80u
let sat_mh_mv = (abs(mh_vds) - abs(mh_vdss)) * 1000
let ids_mh_ua = abs(mh_ids) * 1e6
echo "sat_mh_mv = $&sat_mh_mv"
echo "ids_mh_ua = $&ids_mh_ua"
meas tran po_vds find @n.x1.xout.xpo.nsg13_hv_pmos[vds] at=80u
meas tran po_vdss find @n.x1.xout.xpo.nsg13_hv_pmos[vdss] at=80u
meas tran po_ids find @n.x1.xout.xpo.nsg13_hv_pmos[ids] at=80u
let sat_po_mv = (abs(po_vds) - abs(po_vdss)) * 1000
let ids_po_ua = abs(po_ids) * 1e6
echo "sat_po_mv = $&sat_po_mv"
echo "ids_po_ua = $&ids_po_ua"
meas tran mco_vds find @n.x1.xout.xmco.nsg13_hv_pmos[vds] at=80u
meas tran mco_vdss find @n.x1.xout.xmco.nsg13_hv_pmos[vdss] at=80u
meas tran mco_ids find @n.x1.xout.xmco.nsg13_hv_pmos[ids] at=80u
let sat_mco_mv = (abs(mco_vds) - abs(mco_vdss)) * 1000
let ids_mco_ua = abs(mco_ids) * 1e6
echo "sat_mco_mv = $&sat_mco_mv"
echo "ids_mco_ua = $&ids_mco_ua"
meas tran mko_vds find @n.x1.xout.xmko.nsg13_lv_pmos[vds] at=80u
meas tran mko_vdss find @n.x1.xout.xmko.nsg13_lv_pmos[vdss] at=80u
meas tran mko_ids find @n.x1.xout.xmko.nsg13_lv_pmos[ids] at=80u
let sat_mko_mv = (abs(mko_vds) - abs(mko_vdss)) * 1000
let ids_mko_ua = abs(mko_ids) * 1e6
echo "sat_mko_mv = $&sat_mko_mv"
echo "ids_mko_ua = $&ids_mko_ua"
meas tran mct_vds find @n.x1.xout.xmct.nsg13_hv_pmos[vds] at=80u
meas tran mct_vdss find @n.x1.xout.xmct.nsg13_hv_pmos[vdss] at=80u
meas tran mct_ids find @n.x1.xout.xmct.nsg13_hv_pmos[ids] at=80u
let sat_mct_mv = (abs(mct_vds) - abs(mct_vdss)) * 1000
let ids_mct_ua = abs(mct_ids) * 1e6
echo "sat_mct_mv = $&sat_mct_mv"
echo "ids_mct_ua = $&ids_mct_ua"
meas tran mkt_vds find @n.x1.xout.xmkt.nsg13_lv_pmos[vds] at=80u
meas tran mkt_vdss find @n.x1.xout.xmkt.nsg13_lv_pmos[vdss] at=80u
meas tran mkt_ids find @n.x1.xout.xmkt.nsg13_lv_pmos[ids] at=80u
let sat_mkt_mv = (abs(mkt_vds) - abs(mkt_vdss)) * 1000
let ids_mkt_ua = abs(mkt_ids) * 1e6
echo "sat_mkt_mv = $&sat_mkt_mv"
echo "ids_mkt_ua = $&ids_mkt_ua"
meas tran m1a_vds find @n.x1.xcore.xm1a.nsg13_lv_nmos[vds] at=80u
meas tran m1a_vdss find @n.x1.xcore.xm1a.nsg13_lv_nmos[vdss] at=80u
meas tran m1a_ids find @n.x1.xcore.xm1a.nsg13_lv_nmos[ids] at=80u
let sat_m1a_mv = (abs(m1a_vds) - abs(m1a_vdss)) * 1000
let ids_m1a_ua = abs(m1a_ids) * 1e6
echo "sat_m1a_mv = $&sat_m1a_mv"
echo "ids_m1a_ua = $&ids_m1a_ua"
meas tran m2a_vds find @n.x1.xcore.xm2a.nsg13_lv_nmos[vds] at=80u
meas tran m2a_vdss find @n.x1.xcore.xm2a.nsg13_lv_nmos[vdss] at=80u
meas tran m2a_ids find @n.x1.xcore.xm2a.nsg13_lv_nmos[ids] at=80u
let sat_m2a_mv = (abs(m2a_vds) - abs(m2a_vdss)) * 1000
let ids_m2a_ua = abs(m2a_ids) * 1e6
echo "sat_m2a_mv = $&sat_m2a_mv"
echo "ids_m2a_ua = $&ids_m2a_ua"
meas tran m9_vds find @n.x1.xbias.xm9.nsg13_lv_nmos[vds] at=80u
meas tran m9_vdss find @n.x1.xbias.xm9.nsg13_lv_nmos[vdss] at=80u
meas tran m9_ids find @n.x1.xbias.xm9.nsg13_lv_nmos[ids] at=80u
let sat_m9_mv = (abs(m9_vds) - abs(m9_vdss)) * 1000
let ids_m9_ua = abs(m9_ids) * 1e6
echo "sat_m9_mv = $&sat_m9_mv"
echo "ids_m9_ua = $&ids_m9_ua"
meas tran m10a_vds find @n.x1.xbias.xm10a.nsg13_lv_nmos[vds] at=80u
meas tran m10a_vdss find @n.x1.xbias.xm10a.nsg13_lv_nmos[vdss] at=80u
meas tran m10a_ids find @n.x1.xbias.xm10a.nsg13_lv_nmos[ids] at=80u
let sat_m10a_mv = (abs(m10a_vds) - abs(m10a_vdss)) * 1000
let ids_m10a_ua = abs(m10a_ids) * 1e6
echo "sat_m10a_mv = $&sat_m10a_mv"
echo "ids_m10a_ua = $&ids_m10a_ua"
meas tran mt_vds find @n.x1.xamp.xmt.nsg13_lv_nmos[vds] at=80u
meas tran mt_vdss find @n.x1.xamp.xmt.nsg13_lv_nmos[vdss] at=80u
meas tran mt_ids find @n.x1.xamp.xmt.nsg13_lv_nmos[ids] at=80u
let sat_mt_mv = (abs(mt_vds) - abs(mt_vdss)) * 1000
let ids_mt_ua = abs(mt_ids) * 1e6
echo "sat_mt_mv = $&sat_mt_mv"
echo "ids_mt_ua = $&ids_mt_ua"
meas tran ma_vds find @n.x1.xamp.xma.nsg13_lv_nmos[vds] at=80u
meas tran ma_vdss find @n.x1.xamp.xma.nsg13_lv_nmos[vdss] at=80u
meas tran ma_ids find @n.x1.xamp.xma.nsg13_lv_nmos[ids] at=80u
let sat_ma_mv = (abs(ma_vds) - abs(ma_vdss)) * 1000
let ids_ma_ua = abs(ma_ids) * 1e6
echo "sat_ma_mv = $&sat_ma_mv"
echo "ids_ma_ua = $&ids_ma_ua"
meas tran nc_vds find @n.x1.xout.xnc.nsg13_lv_nmos[vds] at=80u
meas tran nc_vdss find @n.x1.xout.xnc.nsg13_lv_nmos[vdss] at=80u
meas tran nc_ids find @n.x1.xout.xnc.nsg13_lv_nmos[ids] at=80u
let sat_nc_mv = (abs(nc_vds) - abs(nc_vdss)) * 1000
let ids_nc_ua = abs(nc_ids) * 1e6
echo "sat_nc_mv = $&sat_nc_mv"
echo "ids_nc_ua = $&ids_nc_ua"
meas tran nd_vds find @n.x1.xout.xnd.nsg13_lv_nmos[vds] at=80u
meas tran nd_vdss find @n.x1.xout.xnd.nsg13_lv_nmos[vdss] at=80u
let sat_nd_mv = (nd_vds - nd_vdss) * 1000
echo "sat_nd_mv = $&sat_nd_mv"
meas tran i10b find @n.x1.xbias.xm10b.nsg13_lv_nmos[ids] at=80u
let tail_err_pct = ((m10a_ids + i10b) / (2 * m9_ids) - 1) * 100
echo "tail_err_pct = $&tail_err_pct"
.endc
.end
