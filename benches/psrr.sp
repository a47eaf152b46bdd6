* dowref psrr: relative rejection of IOUT, (dVDD/VDD)/(dIout/Iout)
* Transient: 10 mV at 1 MHz on AVDD from 95 us; the 1 MHz part of IOUT over 16 whole
* periods (99 to 115 us), the drift removed by the line through the means of the two halves,
* Hann-weighted. AC: ac 1 on AVDD at the operating point the transient reached (its last
* node voltages as guesses), 1 kHz to 10 MHz. rej_1meg_db is the lesser of the two at
* 1 MHz, printed only if the two agree within 1 dB. AVDD ramps in 1 us: after a 10 us
* ramp the ss_hot loop still crept at 60 us (doc/failures.md, F5). The settled windows
* (75 to 95 us) start 40 us or more after the bypass opens: five of the filter's time
* constants at ss_hot (7.6 us), the slowest corner; a later opening prints no figure
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include analog/dowref.spice
.csparam vdd_v = {vdd}
Va   avdd0  0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
Vr   avdd avdd0 sin(0 10m 1meg 95u)
Vd   dvdd   0 dc {dvdd} pwl(0 0 1u {dvdd})
Vpd  pd_in   0 0
Vts  tsel_in 0 0
Vfs  fs_in   0 0
* PD_D, TSEL_D, FS_D from the kit's buffers on DVDD
Xbpd pd_d   pd_in   dvdd 0 sg13g2_buf_1
Xbts tsel_d tsel_in dvdd 0 sg13g2_buf_1
Xbfs fs_d   fs_in   dvdd 0 sg13g2_buf_1
Vio  iout   0 0.55
Vat  atest  0 0.55
X1 avdd dvdd 0 iout atest pd_d tsel_d fs_d dowref_est
* 40 dB is 0.83 nA of ripple on 10 uA, where reltol 1e-4 allows 1 nA; with these, 10 uV
* on AVDD (0.04 nA of ripple) read within 0.01 dB of the AC run at tt
.option reltol=1e-6 abstol=1e-14 vntol=1e-8 trtol=1
* guesses for the operating point, set from the transient's last values below
.param g_pg=0 g_d1=0 g_vb1=0 g_vb2=0 g_nt=0 g_nr=0 g_ve=0 g_po=0 g_nd=0 g_vcp=0
.param g_pf=0 g_p1=0 g_vbg=0 g_tm=0
.nodeset v(x1.pg)={g_pg} v(x1.d1)={g_d1} v(x1.vb1)={g_vb1} v(x1.vb2)={g_vb2} v(x1.nt)={g_nt}
+ v(x1.nr)={g_nr} v(x1.ve)={g_ve} v(x1.xout.po)={g_po} v(x1.xout.nd)={g_nd} v(x1.xout.vcp)={g_vcp}
+ v(x1.xout.pf)={g_pf} v(x1.xout.p1)={g_p1} v(x1.xout.vbg)={g_vbg} v(x1.xout.tm)={g_tm}
.control
save i(Vio) v(avdd) v(x1.pg) v(x1.d1) v(x1.vb1) v(x1.vb2) v(x1.nt) v(x1.nr) v(x1.ve)
+ v(x1.xout.po) v(x1.xout.nd) v(x1.xout.vcp) v(x1.xout.pf) v(x1.xout.p1) v(x1.xout.vbg)
+ v(x1.xout.tm) v(x1.xout.byd)
tran 5n 115u 0 5n uic
meas tran i0 avg i(Vio) from=85u to=95u
meas tran i0b avg i(Vio) from=75u to=85u
let drift = abs(i0 - i0b) / abs(i0)
let last = length(time) - 1
set i0_s = "$&i0"
set drift_s = "$&drift"
let g = v(x1.pg)[last]
set g_pg = "$&g"
let g = v(x1.d1)[last]
set g_d1 = "$&g"
let g = v(x1.vb1)[last]
set g_vb1 = "$&g"
let g = v(x1.vb2)[last]
set g_vb2 = "$&g"
let g = v(x1.nt)[last]
set g_nt = "$&g"
let g = v(x1.nr)[last]
set g_nr = "$&g"
let g = v(x1.ve)[last]
set g_ve = "$&g"
let g = v(x1.xout.po)[last]
set g_po = "$&g"
let g = v(x1.xout.nd)[last]
set g_nd = "$&g"
let g = v(x1.xout.vcp)[last]
set g_vcp = "$&g"
let g = v(x1.xout.pf)[last]
set g_pf = "$&g"
let g = v(x1.xout.p1)[last]
set g_p1 = "$&g"
let g = v(x1.xout.vbg)[last]
set g_vbg = "$&g"
let g = v(x1.xout.tm)[last]
set g_tm = "$&g"
* the bypass opens when byd falls: the last instant with byd high (the run's end if it
* never fell)
let topen_us = vecmax(time * (v(x1.xout.byd) gt 0.5)) * 1e6
set topen_s = "$&topen_us"
let g = v(x1.xout.byd)[last]
set byd_s = "$&g"
* 1 MHz part over 3200 points at 5 ns: 16 periods
linearize i(Vio) v(avdd)
let k0 = (99u - time[0]) / 5n
let kk = vector(3200)
let ts = time[k0, k0 + 3199]
let w = 0.5 - 0.5 * cos(2 * pi * kk / 3200)
let c = cos(2 * pi * 1e6 * ts)
let s = sin(2 * pi * 1e6 * ts)
let t1 = mean(ts[0, 1599])
let t2 = mean(ts[1600, 3199])
let y = i(Vio)[k0, k0 + 3199]
let y = y - mean(y[0, 1599]) - (mean(y[1600, 3199]) - mean(y[0, 1599])) / (t2 - t1) * (ts - t1)
let i1 = 2 * sqrt(mean(y * w * c)^2 + mean(y * w * s)^2) / mean(w)
let y = v(avdd)[k0, k0 + 3199]
let y = y - mean(y[0, 1599]) - (mean(y[1600, 3199]) - mean(y[0, 1599])) / (t2 - t1) * (ts - t1)
let v1 = 2 * sqrt(mean(y * w * c)^2 + mean(y * w * s)^2) / mean(w)
let i1_na = i1 * 1e9
set i1_s = "$&i1_na"
set v1_s = "$&v1"
let iout_ua = $i0_s * 1e6
let dpct = $drift_s * 100
echo "iout_ua = $&iout_ua"
echo "drift_pct = $&dpct"
echo "bypass_open_us = $topen_s"
if ($i0_s < 1e-6) or ($drift_s > 0.002) or ($byd_s > 0.5) or ($topen_s > 35)
  echo "loop dead, bypass opened late or never, or not settled before the ripple: iout = $&iout_ua uA, drift $&dpct % over 10 us (no figure)"
else
  let rt = 20 * log10(($v1_s / vdd_v) / ($i1_s * 1e-9 / $i0_s))
  set rt_s = "$&rt"
  echo "rej_1meg_tran_db = $rt_s"
  echo "iout_1meg_na = $i1_s"
  alterparam g_pg = $g_pg
  alterparam g_d1 = $g_d1
  alterparam g_vb1 = $g_vb1
  alterparam g_vb2 = $g_vb2
  alterparam g_nt = $g_nt
  alterparam g_nr = $g_nr
  alterparam g_ve = $g_ve
  alterparam g_po = $g_po
  alterparam g_nd = $g_nd
  alterparam g_vcp = $g_vcp
  alterparam g_pf = $g_pf
  alterparam g_p1 = $g_p1
  alterparam g_vbg = $g_vbg
  alterparam g_tm = $g_tm
  reset
* the operating point needs reltol 1e-3 and 1 Tohm on every node, as in the loop deck
* (doc/failures.md, F12); the AC run is linear and needs no more
  option reltol=1e-3 rshunt=1e12
  op
  let iop = i(Vio)
  set iop_s = "$&iop"
  let iop_ua = iop * 1e6
  echo "iout_op_ua = $&iop_ua"
  let dop = abs(iop - $i0_s) / $i0_s
  if dop > 0.005
    echo "operating point differs from the transient by more than 0.5 %: no AC figure"
  else
    ac dec 20 1k 10meg
    let rej = db((v(avdd) / vdd_v) / (i(Vio) / $iop_s))
    wrdata rejection.txt rej
* dec 20 from 1 kHz: 1, 10, 100 kHz, 1 and 10 MHz are points 0, 20, 40, 60 and 80
    let rej_1meg_ac_db = rej[60]
    echo "rej_1meg_ac_db = $&rej_1meg_ac_db"
    let r = rej[0]
    echo "rej_1k_db = $&r"
    let r = rej[20]
    echo "rej_10k_db = $&r"
    let r = rej[40]
    echo "rej_100k_db = $&r"
    let r = rej[80]
    echo "rej_10meg_db = $&r"
    let kmin = 0
    let k = 1
    while k < length(rej)
      if rej[k] < rej[kmin]
        let kmin = k
      end
      let k = k + 1
    end
    let r = rej[kmin]
    echo "rej_min_db = $&r"
    let r = real(frequency[kmin])
    echo "rej_min_hz = $&r"
* how far each gate's source-referred voltage follows AVDD (nd is an NMOS gate: to VSS)
    let r = db((v(avdd)[60] - v(x1.pg)[60]) / v(avdd)[60])
    echo "vsg_pg_1meg_db = $&r"
    let r = db((v(avdd)[60] - v(x1.xout.po)[60]) / v(avdd)[60])
    echo "vsg_po_1meg_db = $&r"
    let r = db((v(avdd)[60] - v(x1.xout.pf)[60]) / v(avdd)[60])
    echo "vsg_pf_1meg_db = $&r"
    let r = db((v(avdd)[60] - v(x1.xout.vcp)[60]) / v(avdd)[60])
    echo "vsg_vcp_1meg_db = $&r"
* the filter PO to PF against AVDD; its -3 dB point gives one time constant
    let hf = abs((v(avdd) - v(x1.xout.pf)) / (v(avdd) - v(x1.xout.po)))
    meas ac f3 when hf=0.7071 fall=1
    let tau_us = 1e6 / (2 * pi * f3)
    echo "filter_tau_us = $&tau_us"
    let r = db((v(avdd)[60] - v(x1.xout.vbg)[60]) / v(avdd)[60] + 1e-12)
    echo "vsg_vbg_1meg_db = $&r"
    let r = db(v(x1.xout.nd)[60] / v(avdd)[60])
    echo "vgs_nd_1meg_db = $&r"
    let gap = abs($rt_s - rej_1meg_ac_db)
    if gap > 1
      echo "transient and AC differ by $&gap dB at 1 MHz (no figure)"
    else
      let r = rej_1meg_ac_db
      if $rt_s < r
        let r = $rt_s
      end
      echo "rej_1meg_db = $&r"
    end
  end
end
.endc
.end
