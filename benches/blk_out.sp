* blk_out: dowref_out (IOUT/ATEST cascoded copies, cascode bias, power-down) at four corners
*
* Run from a folder holding the kit's .spiceinit:  PDK=ihp-sg13g2 ngspice -b <path>/benches/blk_out.sp
* All figures come from DC operating points (.op), not from a transient: this cell has no
* loop or start-up of its own, and every figure here is a static current or voltage.
* No figure comes from .meas; the vectors are cleared before each .op so that a failed
* operating point cannot leave an old number behind.
*
* Each corner loads its own model section, so the control block writes a six-line
* wrapper (blk_out_corner.cir, in the working folder) that loads the corner, sets the
* temperature, includes this file for the subcircuits below and places blk_tb, and
* sources it. Included that way, this file's control block does nothing.
*
* Stand-in for the core:
*   XMD  : diode-connected mirror unit fed by an ideal 10 uA sink, which sets PG.
*   XMR  : a second unit on PG with its drain held at VB2 = 0.7 V, so its VSD = AVDD - 0.7 V
*          follows AVDD as the core's mirror devices do (0.44 V at 1.14 V, 0.62 V at 1.32 V).
*          copy_linereg_pct compares IOUT with this device's current.
*   XPGU : the core's power-down switch that pulls PG to VDD when PDB=0.
*
* Printed per corner (IOUT held by an ideal source; ATEST too):
*   iout_ua             IOUT at 0.55 V, normal mode (TEN=0), corner AVDD
*   copy_offset_pct     100*(Iout/Icore - 1) there, Icore = current of the core stand-in XMR
*   tcopy_err_pct_0v4   100*(I(ATEST)/I(IOUT)-1), TEN=1, IOUT 0.55 V, ATEST 0.4 V, corner AVDD
*   tcopy_err_pct_0v7   same with ATEST at 0.7 V
*   copy_linereg_pct    100*((Iout/Icore)@1.32 V / (Iout/Icore)@1.14 V - 1), IOUT 0.55 V, TEN=0
*   vsd_margin_mv_copy  VSD - VDSsat (PSP output vdss) of the IOUT copy, AVDD 1.14 V, IOUT 0.7 V
*   vsd_margin_mv_casc  VSD - VDSsat of the IOUT cascode, AVDD 1.14 V, IOUT 0.7 V
*   vsd_margin_mv_tcopy / _tcasc  the same for the ATEST path, TEN=1, ATEST 0.7 V
*   ibias_ua            cell VDD current less I(IOUT) and I(ATEST), TEN=1, corner AVDD
*   pg_load_na          current the cell draws from the core's PG node (gate leakage), same point
*   ipd_na / ipd_ten_na current the cell draws from AVDD in power-down (PD=1, PDB=0, PG
*                       pulled to VDD, 10 uA sink off), IOUT and ATEST held at 0.55 V,
*                       TEN=0 / TEN=1: its VDD pin, plus the gate leakage fed into its PG pin
*                       and into the logic inputs that sit at 1 (their drivers run on AVDD)
*   pd_vcp_mv           VDD - V(VCP) in power-down (cascode gate at VDD: near 0)

.include ../analog/dowref_out.spice

.subckt blk_tb
VDD   vdd   0    1.2
VIB   vdd   vddb 0                 ; ammeter: the cell's own supply current
* stand-in core
IREF  pg    0    10u
XMD   pg    pg   vdd vdd sg13_lv_pmos w=20u l=8u ng=2
XMR   dr    pg   vdd vdd sg13_lv_pmos w=20u l=8u ng=2
VB2   dr    0    0.7
XPGU  pg    pdb  vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* held outputs
VIOUT iout  0    0.55
VATST atest 0    0.55
* AVDD-level logic: gain 1 = logic 1, gain 0 = logic 0
ETEN  ten   0    vdd 0 0
ETENB tenb  0    vdd 0 1
EPD   pd    0    vdd 0 0
EPDB  pdb   0    vdd 0 1
VIPG  pg    pgc  0                 ; ammeter: current the core's PG node feeds the cell (gate leakage)
XDUT  vddb 0 pgc iout atest ten tenb pd pdb dowref_out
.ends blk_tb

.control
if $?blk_out_inner
  * included from the corner wrapper: nothing to do here
else
  set blk_out_inner
  set names = ( tt ss_cold ss_hot ff_hot )
  set procs = ( tt ss ss ff )
  set temps = ( 27 -40 125 125 )
  set vdds  = ( 1.2 1.14 1.14 1.32 )
  let k = 1
  while k <= 4
    set kk = "$&k"
    set p = $procs[$kk]
    set t = $temps[$kk]
    set v = $vdds[$kk]
    echo "* blk_out corner $names[$kk]" > blk_out_corner.cir
    echo ".lib cornerMOSlv.lib mos_$p" >> blk_out_corner.cir
    echo ".temp $t" >> blk_out_corner.cir
    echo ".include $inputdir/blk_out.sp" >> blk_out_corner.cir
    echo "X1 blk_tb" >> blk_out_corner.cir
    echo ".end" >> blk_out_corner.cir
    source blk_out_corner.cir
    * no number survives a failed step: its value prints empty ("failed" if never reached)
    set s_iout = failed s_off = failed s_e04 = failed s_e07 = failed s_ib = failed s_pgl = failed s_r1 = failed s_lr = failed
    set s_mco = failed s_mko = failed s_mct = failed s_mkt = failed
    set s_ipd = failed s_ipdt = failed s_vcpd = failed

    echo "* corner $names[$kk]: mos_$p, $t C, AVDD $v V"

    * --- normal mode, TEN=0: IOUT at 0.55 V ---
    alter v.x1.vdd dc=$v
    destroy all
    op
    let iout_ua = i(v.x1.viout)*1e6
    let off = 100*(i(v.x1.viout)/i(v.x1.vb2) - 1)
    set s_iout = "$&iout_ua"
    set s_off = "$&off"

    * --- test mode, TEN=1: ATEST against IOUT ---
    alter e.x1.eten gain=1
    alter e.x1.etenb gain=0
    alter v.x1.vatst dc=0.4
    destroy all
    op
    let e04 = 100*(i(v.x1.vatst)/i(v.x1.viout) - 1)
    let ib = (i(v.x1.vib) - i(v.x1.viout) - i(v.x1.vatst))*1e6
    set s_e04 = "$&e04"
    let pgl = i(v.x1.vipg)*1e9
    set s_ib = "$&ib"
    set s_pgl = "$&pgl"
    alter v.x1.vatst dc=0.7
    destroy all
    op
    let e07 = 100*(i(v.x1.vatst)/i(v.x1.viout) - 1)
    set s_e07 = "$&e07"

    * --- line: Iout against the core unit's current, 1.14 V and 1.32 V, TEN=0 ---
    alter e.x1.eten gain=0
    alter e.x1.etenb gain=1
    alter v.x1.vatst dc=0.55
    alter v.x1.vdd dc=1.14
    destroy all
    op
    let r1 = i(v.x1.viout)/i(v.x1.vb2)
    set s_r1 = "$&r1"
    alter v.x1.vdd dc=1.32
    destroy all
    op
    let r2 = i(v.x1.viout)/i(v.x1.vb2)
    let lr = 100*(r2/$s_r1 - 1)
    set s_lr = "$&lr"

    * --- saturation margins at 1.14 V with both outputs at 0.7 V, TEN=1 ---
    alter e.x1.eten gain=1
    alter e.x1.etenb gain=0
    alter v.x1.vdd dc=1.14
    alter v.x1.viout dc=0.7
    alter v.x1.vatst dc=0.7
    destroy all
    op
    let mco = 1000*(@n.x1.xdut.xmco.nsg13_lv_pmos[vds] - @n.x1.xdut.xmco.nsg13_lv_pmos[vdss])
    let mko = 1000*(@n.x1.xdut.xmko.nsg13_lv_pmos[vds] - @n.x1.xdut.xmko.nsg13_lv_pmos[vdss])
    let mct = 1000*(@n.x1.xdut.xmct.nsg13_lv_pmos[vds] - @n.x1.xdut.xmct.nsg13_lv_pmos[vdss])
    let mkt = 1000*(@n.x1.xdut.xmkt.nsg13_lv_pmos[vds] - @n.x1.xdut.xmkt.nsg13_lv_pmos[vdss])
    set s_mco = "$&mco"
    set s_mko = "$&mko"
    set s_mct = "$&mct"
    set s_mkt = "$&mkt"

    * --- power-down at the corner's AVDD: PD=1, PDB=0, sink off, PG pulled to VDD ---
    alter v.x1.vdd dc=$v
    alter v.x1.viout dc=0.55
    alter v.x1.vatst dc=0.55
    alter i.x1.iref dc=0
    alter e.x1.epd gain=1
    alter e.x1.epdb gain=0
    alter e.x1.eten gain=0
    alter e.x1.etenb gain=1
    destroy all
    op
    let ipd = (i(v.x1.vib) + i(v.x1.vipg) - i(e.x1.epd) - i(e.x1.etenb))*1e9
    let vcpd = 1000*(v(x1.vdd) - v(x1.xdut.vcp))
    set s_ipd = "$&ipd"
    set s_vcpd = "$&vcpd"
    alter e.x1.eten gain=1
    alter e.x1.etenb gain=0
    destroy all
    op
    let ipdt = (i(v.x1.vib) + i(v.x1.vipg) - i(e.x1.epd) - i(e.x1.eten))*1e9
    set s_ipdt = "$&ipdt"
    echo "iout_ua = $s_iout"
    echo "copy_offset_pct = $s_off"
    echo "tcopy_err_pct_0v4 = $s_e04"
    echo "tcopy_err_pct_0v7 = $s_e07"
    echo "copy_linereg_pct = $s_lr"
    echo "vsd_margin_mv_copy = $s_mco"
    echo "vsd_margin_mv_casc = $s_mko"
    echo "vsd_margin_mv_tcopy = $s_mct"
    echo "vsd_margin_mv_tcasc = $s_mkt"
    echo "ibias_ua = $s_ib"
    echo "pg_load_na = $s_pgl"
    echo "ipd_na = $s_ipd"
    echo "ipd_ten_na = $s_ipdt"
    echo "pd_vcp_mv = $s_vcpd"
    let k = k + 1
  end
end
.endc

.end
