* dowref loop: phase margin of the mirror loop through the error amplifier, broken
* at PG between the amplifier's output (x) and the mirror gates (y), by Tian's
* method (voltage and current injection, "Striving for small-signal stability",
* IEEE Circuits and Devices Magazine, 2001): exact with no low-impedance node at the
* break. The leaf cells are wired as in analog/dowref.spice. A transient powers the
* circuit up by a supply ramp; the operating point starts from its last node voltages,
* and its Iout is printed beside the transient's: if they differ by more than 2 % the
* operating point is a false solution and no figure is printed.
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
Va   avdd   0 dc {vdd} pwl(0 0 10u {vdd})
Vd   dvdd   0 dc {dvdd} pwl(0 0 10u {dvdd})
Vpd  pd_in   0 0
Vts  tsel_in 0 0
Vfs  fs_in   0 0
* PD_D, TSEL_D, FS_D from the kit's buffers on DVDD
Xbpd pd_d   pd_in   dvdd 0 sg13g2_buf_1
Xbts tsel_d tsel_in dvdd 0 sg13g2_buf_1
Xbfs fs_d   fs_in   dvdd 0 sg13g2_buf_1
Vio  iout   0 0.55
Vat  atest  0 0.55
Xctl   avdd dvdd 0 pd_d tsel_d fs_d pd pdb ten tenb fs fsb dowref_ctl
Xcore  avdd 0 pg d1 vb1 vb2 nt nr ve dowref_core
Xbias  avdd 0 vb2 nt nr ve pd pdb fs fsb dowref_bias
Xamp   avdd 0 d1 vb2 pgx pdb fsb dowref_amp
Xstart avdd 0 pg vb1 pd pdb fs fsb ks dowref_start
Xout   avdd 0 pg iout atest ten tenb pd pdb fs fsb ks dowref_out
* the wiring estimate of the analog top, on the same instance and net names
Vgnd   VSS 0 0
.include analog/dowref_wires.spice
* the operating point at -40 C needs 1 Tohm on every node and reltol 1e-3 (doc/failures.md);
* the transient below checks that it found the running state
.option rshunt=1e12 reltol=1e-3
* Starting guesses for the operating point: the transient's last node voltages, set by
* alterparam and reset; from fixed guesses some ss, 125 C samples of the extracted core
* found no operating point (singular npn13G2 self-heating nodes); the output block's
* slow nodes as well: without them ss_hot_hi found none after the dip's reset (F44)
.param ns_pg={vdd-0.64} ns_pgx={vdd-0.64} ns_vb1=0.65 ns_vb2=0.6 ns_d1=0.59 ns_nt=0.3 ns_nr=0.5 ns_ve=0
.param ns_po=0 ns_nd=0 ns_pf=0 ns_p1=0 ns_vcp=0 ns_vbg=0 ns_tm=0 ns_tm2=0 ns_hd=0
.nodeset v(pg)={ns_pg} v(pgx)={ns_pgx} v(vb1)={ns_vb1} v(vb2)={ns_vb2} v(d1)={ns_d1}
+ v(nt)={ns_nt} v(nr)={ns_nr} v(ve)={ns_ve} v(xout.po)={ns_po} v(xout.nd)={ns_nd}
+ v(xout.pf)={ns_pf} v(xout.p1)={ns_p1} v(xout.vcp)={ns_vcp} v(xout.vbg)={ns_vbg}
+ v(xout.tm)={ns_tm} v(xout.tm2)={ns_tm2} v(xout.hd)={ns_hd}
* the break: Vi in series from the amplifier's output pgx to the gates pg, Ii into pgx
Vi pgx pg dc 0 ac 1
Ii 0 pgx dc 0 ac 0
.control
save i(Vio) v(pgx) i(Vi) v(pg) v(vb1) v(vb2) v(d1) v(nt) v(nr) v(ve)
+ v(xout.po) v(xout.nd) v(xout.pf) v(xout.p1) v(xout.vcp) v(xout.vbg) v(xout.tm)
+ v(xout.tm2) v(xout.hd)
tran 50n 60u uic
meas tran itr avg i(Vio) from=50u to=60u
set itr_s = "$&itr"
foreach n pg pgx vb1 vb2 d1 nt nr ve
  let vend = v($n)[length(v($n)) - 1]
  alterparam ns_$n = $&vend
end
foreach n po nd pf p1 vcp vbg tm tm2 hd
  let vend = v(xout.$n)[length(v(xout.$n)) - 1]
  alterparam ns_$n = $&vend
end
reset
op
let iop = i(Vio)
set iop_s = "$&iop"
ac dec 40 100 1g
let vx1 = v(pgx)
let ix1 = i(Vi)
alter Vi ac = 0
alter Ii ac = 1
ac dec 40 100 1g
let lg = -1/(1-1/(2*(ac1.ix1*v(pgx)-ac1.vx1*i(Vi))+ac1.vx1+i(Vi)))
let lg_db = db(lg)
let lg_ph = 180/pi*cph(lg)
wrdata loop_gain.txt lg_db lg_ph
meas ac lg0_db find lg_db at=100
meas ac fc when lg_db=0 fall=1
meas ac phc find lg_ph when lg_db=0 fall=1
let pm = 180 + phc
* the phase at low frequency must be near 0 (negative feedback); else say so
meas ac ph0 find lg_ph at=100
set pm_s = "$&pm"
set fc_s = "$&fc"
set lg0_s = "$&lg0_db"
set ph0_s = "$&ph0"
let iop_ua = $iop_s * 1e6
let itr_ua = $itr_s * 1e6
echo "iout_op_ua = $&iop_ua"
echo "iout_tran_ua = $&itr_ua"
echo "loop_dc_gain_db = $lg0_s"
echo "loop_phase_low_deg = $ph0_s"
echo "crossover_hz = $fc_s"
let dev = abs($iop_s - $itr_s) / $itr_s
if ($itr_s > 1e-6) and (dev < 0.02)
  echo "pm_deg = $pm_s"
else
  echo "operating point differs from the transient (no figure)"
end
.endc
.end
