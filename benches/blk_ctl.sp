blk_ctl: dowref_ctl block bench - DVDD sense, three level shifters, static current
*
* Six copies of the cell, each on its own supplies, in one transient:
*   a1, a2  case A: AVDD 0 -> 1.14 / 1.32 V in 1 us, DVDD = 0, inputs low
*   a3      case A with a slow 60 us AVDD ramp to 1.2 V
*   b       case B: AVDD 1.2 V (1 us ramp); DVDD 1.2 V comes up late, 5 -> 15 us
*   c1, c2  case C: as b with AVDD 1.32 / DVDD 1.08 and AVDD 1.14 / DVDD 1.32
* Input sequence of b, c1, c2 (logic x DVDD, as from DVDD flip-flops):
*   20 us PD_D up, 25 TSEL_D up, 30 FS_D up, 35 PD_D down, 40 TSEL_D down,
*   45 FS_D down, 50 all up, 55 -> 65 DVDD falls away (the shifters keep
*   their 1s), 70 all down, 75 -> 85 DVDD returns, 90 all up, end 95 us.
* The 10 us DVDD ramps are slow enough to read the sense trip points from
* them. Every output carries 0.5 pF. PD_D, TSEL_D and FS_D come from the kit's
* buffers on each copy's DVDD; the copy's own DVDD current is read in vdc_*, apart
* from theirs.
*
* Corner: the two .lib lines and .temp below, tt 27 C as written; mos_ss with
* .temp -40 and mos_ff with .temp 125 for the slow and fast corners.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27

.include ../analog/dowref_ctl.spice

.param cl = 0.5p

* logic sequence (0/1), shared by b, c1, c2
vlpd lpd 0 pwl(0 0 20u 0 20.01u 1 35u 1 35.01u 0 50u 0 50.01u 1 70u 1 70.01u 0 90u 0 90.01u 1)
vlts lts 0 pwl(0 0 25u 0 25.01u 1 40u 1 40.01u 0 50u 0 50.01u 1 70u 1 70.01u 0 90u 0 90.01u 1)
vlfs lfs 0 pwl(0 0 30u 0 30.01u 1 45u 1 45.01u 0 50u 0 50.01u 1 70u 1 70.01u 0 90u 0 90.01u 1)

* case A1: AVDD 1.14 V, DVDD 0
vav_a1 av_a1 0 pwl(0 0 1u 1.14)
vdv_a1 dv_a1 0 0
vdc_a1 dv_a1 dc_a1 0
xbpd_a1 ipd_a1 0 dv_a1 0 sg13g2_buf_1
xbts_a1 its_a1 0 dv_a1 0 sg13g2_buf_1
xbfs_a1 ifs_a1 0 dv_a1 0 sg13g2_buf_1
xa1 av_a1 dc_a1 0 ipd_a1 its_a1 ifs_a1 pd_a1 pdb_a1 ten_a1 tenb_a1 fs_a1 fsb_a1 dowref_ctl
c1_a1 pd_a1 0 {cl}
c2_a1 pdb_a1 0 {cl}
c3_a1 ten_a1 0 {cl}
c4_a1 tenb_a1 0 {cl}
c5_a1 fs_a1 0 {cl}
c6_a1 fsb_a1 0 {cl}

* case A2: AVDD 1.32 V, DVDD 0
vav_a2 av_a2 0 pwl(0 0 1u 1.32)
vdv_a2 dv_a2 0 0
vdc_a2 dv_a2 dc_a2 0
xbpd_a2 ipd_a2 0 dv_a2 0 sg13g2_buf_1
xbts_a2 its_a2 0 dv_a2 0 sg13g2_buf_1
xbfs_a2 ifs_a2 0 dv_a2 0 sg13g2_buf_1
xa2 av_a2 dc_a2 0 ipd_a2 its_a2 ifs_a2 pd_a2 pdb_a2 ten_a2 tenb_a2 fs_a2 fsb_a2 dowref_ctl
c1_a2 pd_a2 0 {cl}
c2_a2 pdb_a2 0 {cl}
c3_a2 ten_a2 0 {cl}
c4_a2 tenb_a2 0 {cl}
c5_a2 fs_a2 0 {cl}
c6_a2 fsb_a2 0 {cl}

* case A3: AVDD 1.2 V in 60 us, DVDD 0
vav_a3 av_a3 0 pwl(0 0 60u 1.2)
vdv_a3 dv_a3 0 0
vdc_a3 dv_a3 dc_a3 0
xbpd_a3 ipd_a3 0 dv_a3 0 sg13g2_buf_1
xbts_a3 its_a3 0 dv_a3 0 sg13g2_buf_1
xbfs_a3 ifs_a3 0 dv_a3 0 sg13g2_buf_1
xa3 av_a3 dc_a3 0 ipd_a3 its_a3 ifs_a3 pd_a3 pdb_a3 ten_a3 tenb_a3 fs_a3 fsb_a3 dowref_ctl
c1_a3 pd_a3 0 {cl}
c2_a3 pdb_a3 0 {cl}
c3_a3 ten_a3 0 {cl}
c4_a3 tenb_a3 0 {cl}
c5_a3 fs_a3 0 {cl}
c6_a3 fsb_a3 0 {cl}

* case B: AVDD 1.2 V, DVDD 1.2 V late
vav_b av_b 0 pwl(0 0 1u 1.2)
vdv_b dv_b 0 pwl(0 0 5u 0 15u 1.2 55u 1.2 65u 0 75u 0 85u 1.2)
vdc_b dv_b dc_b 0
bpd_b lpd_b 0 v = v(dv_b) * v(lpd)
bts_b lts_b 0 v = v(dv_b) * v(lts)
bfs_b lfs_b 0 v = v(dv_b) * v(lfs)
xbpd_b ipd_b lpd_b dv_b 0 sg13g2_buf_1
xbts_b its_b lts_b dv_b 0 sg13g2_buf_1
xbfs_b ifs_b lfs_b dv_b 0 sg13g2_buf_1
xb av_b dc_b 0 ipd_b its_b ifs_b pd_b pdb_b ten_b tenb_b fs_b fsb_b dowref_ctl
c1_b pd_b 0 {cl}
c2_b pdb_b 0 {cl}
c3_b ten_b 0 {cl}
c4_b tenb_b 0 {cl}
c5_b fs_b 0 {cl}
c6_b fsb_b 0 {cl}

* case C1: AVDD 1.32 V, DVDD 1.08 V
vav_c1 av_c1 0 pwl(0 0 1u 1.32)
vdv_c1 dv_c1 0 pwl(0 0 5u 0 15u 1.08 55u 1.08 65u 0 75u 0 85u 1.08)
vdc_c1 dv_c1 dc_c1 0
bpd_c1 lpd_c1 0 v = v(dv_c1) * v(lpd)
bts_c1 lts_c1 0 v = v(dv_c1) * v(lts)
bfs_c1 lfs_c1 0 v = v(dv_c1) * v(lfs)
xbpd_c1 ipd_c1 lpd_c1 dv_c1 0 sg13g2_buf_1
xbts_c1 its_c1 lts_c1 dv_c1 0 sg13g2_buf_1
xbfs_c1 ifs_c1 lfs_c1 dv_c1 0 sg13g2_buf_1
xc1 av_c1 dc_c1 0 ipd_c1 its_c1 ifs_c1 pd_c1 pdb_c1 ten_c1 tenb_c1 fs_c1 fsb_c1 dowref_ctl
c1_c1 pd_c1 0 {cl}
c2_c1 pdb_c1 0 {cl}
c3_c1 ten_c1 0 {cl}
c4_c1 tenb_c1 0 {cl}
c5_c1 fs_c1 0 {cl}
c6_c1 fsb_c1 0 {cl}

* case C2: AVDD 1.14 V, DVDD 1.32 V
vav_c2 av_c2 0 pwl(0 0 1u 1.14)
vdv_c2 dv_c2 0 pwl(0 0 5u 0 15u 1.32 55u 1.32 65u 0 75u 0 85u 1.32)
vdc_c2 dv_c2 dc_c2 0
bpd_c2 lpd_c2 0 v = v(dv_c2) * v(lpd)
bts_c2 lts_c2 0 v = v(dv_c2) * v(lts)
bfs_c2 lfs_c2 0 v = v(dv_c2) * v(lfs)
xbpd_c2 ipd_c2 lpd_c2 dv_c2 0 sg13g2_buf_1
xbts_c2 its_c2 lts_c2 dv_c2 0 sg13g2_buf_1
xbfs_c2 ifs_c2 lfs_c2 dv_c2 0 sg13g2_buf_1
xc2 av_c2 dc_c2 0 ipd_c2 its_c2 ifs_c2 pd_c2 pdb_c2 ten_c2 tenb_c2 fs_c2 fsb_c2 dowref_ctl
c1_c2 pd_c2 0 {cl}
c2_c2 pdb_c2 0 {cl}
c3_c2 ten_c2 0 {cl}
c4_c2 tenb_c2 0 {cl}
c5_c2 fs_c2 0 {cl}
c6_c2 fsb_c2 0 {cl}

.option method=gear reltol=1e-4

.control
set noaskquit
* sense current: everything the sense draws from AVDD (keeper, cut-off
* switch, EN inverter), read from the device models
save all
+ @n.xa2.xsk.nsg13_hv_pmos[ids] @n.xa2.xsf.nsg13_hv_pmos[ids] @n.xa2.xep.nsg13_hv_pmos[ids]
+ @n.xc1.xsk.nsg13_hv_pmos[ids] @n.xc1.xsf.nsg13_hv_pmos[ids] @n.xc1.xep.nsg13_hv_pmos[ids]
+ @n.xc2.xsk.nsg13_hv_pmos[ids] @n.xc2.xsf.nsg13_hv_pmos[ids] @n.xc2.xep.nsg13_hv_pmos[ids]
tran 5n 95u 0 20n
* resample on a 5 ns grid: every figure below is an index, a mean or a max
* over this grid, none of them a measure that can fail
linearize
let dt = 5n

* wrong(out, outb, avdd, want): out or outb more than 20 mV off its rail
define wrong(o, ob, av, w) ((w * ((o lt (av - 0.02)) or (ob gt 0.02))) + ((1 - w) * ((o gt 0.02) or (ob lt (av - 0.02)))))
* wrong_ramp(out, outb, avdd): on the AVDD ramp, out above half AVDD once
* AVDD passes 0.2 V, or outb below half AVDD once AVDD passes 0.7 V (no thin
* oxide inverter drives 0.5 pF to its rail much below that at ss -40 C)
define wrong_ramp(o, ob, av) (((av ge 0.2) and (o gt (0.5 * av))) or ((av ge 0.7) and (ob lt (0.5 * av))))
* mx(p, q): the larger of two scalars
define mx(p, q) ((p gt q) * p + (p le q) * q)

* case A: every 50 ns over the 1 us ramps, every 0.5 us over the slow one
let err_a = 0
foreach x a1 a2
  let kk = floor(0.05u / dt + 0.5)
  while kk le floor(5u / dt + 0.5)
    let err_a = err_a + wrong_ramp(v(pd_$x)[kk], v(pdb_$x)[kk], v(av_$x)[kk]) + wrong_ramp(v(ten_$x)[kk], v(tenb_$x)[kk], v(av_$x)[kk]) + wrong_ramp(v(fs_$x)[kk], v(fsb_$x)[kk], v(av_$x)[kk])
    let kk = kk + 10
  end
end
let kk = floor(1u / dt + 0.5)
while kk le floor(60u / dt + 0.5)
  let err_a = err_a + wrong_ramp(v(pd_a3)[kk], v(pdb_a3)[kk], v(av_a3)[kk]) + wrong_ramp(v(ten_a3)[kk], v(tenb_a3)[kk], v(av_a3)[kk]) + wrong_ramp(v(fs_a3)[kk], v(fsb_a3)[kk], v(av_a3)[kk])
  let kk = kk + 100
end
* then on the rails, well after the ramp
foreach x a1 a2
  foreach tc 2 10 30 50 70 94.9
    let kk = floor($tc * 1u / dt + 0.5)
    let err_a = err_a + wrong(v(pd_$x)[kk], v(pdb_$x)[kk], v(av_$x)[kk], 0) + wrong(v(ten_$x)[kk], v(tenb_$x)[kk], v(av_$x)[kk], 0) + wrong(v(fs_$x)[kk], v(fsb_$x)[kk], v(av_$x)[kk], 0)
  end
end
foreach tc 62 80 94.9
  let kk = floor($tc * 1u / dt + 0.5)
  let err_a = err_a + wrong(v(pd_a3)[kk], v(pdb_a3)[kk], v(av_a3)[kk], 0) + wrong(v(ten_a3)[kk], v(tenb_a3)[kk], v(av_a3)[kk], 0) + wrong(v(fs_a3)[kk], v(fsb_a3)[kk], v(av_a3)[kk], 0)
end
* highest PD, TEN, FS seen on the ramps, mV
let ramp_max = 0
foreach x a1 a2 a3
  let m1 = vecmax(v(pd_$x)[0, floor(62u / dt)])
  let m2 = vecmax(v(ten_$x)[0, floor(62u / dt)])
  let m3 = vecmax(v(fs_$x)[0, floor(62u / dt)])
  let ramp_max = mx(mx(ramp_max, m1), mx(m2, m3))
end

* cases B, C: expected outputs at check times
* (time in us, PD, TEN, FS); the DVDD ramps are checked densely below
set tck = ( 2 4.9 19.9 24.9 29.9 34.9 39.9 44.9 49.9 54.9 67 69.9 74.9 89.9 94.9 )
set epd = ( 0 0   0    1    1    1    0    0    0    1    0  0    0    0    1 )
set ets = ( 0 0   0    0    1    1    1    0    0    1    0  0    0    0    1 )
set efs = ( 0 0   0    0    0    1    1    1    0    1    0  0    0    0    1 )
foreach x b c1 c2
  let er = 0
  foreach nx 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let kk = floor($tck[$nx] * 1u / dt + 0.5)
    let er = er + wrong(v(pd_$x)[kk], v(pdb_$x)[kk], v(av_$x)[kk], $epd[$nx]) + wrong(v(ten_$x)[kk], v(tenb_$x)[kk], v(av_$x)[kk], $ets[$nx]) + wrong(v(fs_$x)[kk], v(fsb_$x)[kk], v(av_$x)[kk], $efs[$nx])
  end
  * DVDD coming up (5-17 us) and returning (75-87 us) with inputs low:
  * outputs must stay in normal mode at every 50 ns sample
  foreach t0 5 75
    let kk = floor($t0 * 1u / dt + 0.5)
    while kk le floor(($t0 + 12) * 1u / dt + 0.5)
      let er = er + wrong(v(pd_$x)[kk], v(pdb_$x)[kk], v(av_$x)[kk], 0) + wrong(v(ten_$x)[kk], v(tenb_$x)[kk], v(av_$x)[kk], 0) + wrong(v(fs_$x)[kk], v(fsb_$x)[kk], v(av_$x)[kk], 0)
      let kk = kk + 10
    end
  end
  let err_$x = er
end
let err_c = err_c1 + err_c2

* input to output delay, 50 % to 50 %, counted in 5 ns samples
* each output after its own input edge (up at 20/25/30 us, down at 35/40/45 us)
let dmax = 0
foreach x b c1 c2
  let k0 = floor(20u / dt + 0.5)
  let dmax = mx(dmax, mean(v(pd_$x)[k0, k0 + 100] lt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let dmax = mx(dmax, mean(v(pdb_$x)[k0, k0 + 100] gt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let k0 = floor(25u / dt + 0.5)
  let dmax = mx(dmax, mean(v(ten_$x)[k0, k0 + 100] lt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let dmax = mx(dmax, mean(v(tenb_$x)[k0, k0 + 100] gt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let k0 = floor(30u / dt + 0.5)
  let dmax = mx(dmax, mean(v(fs_$x)[k0, k0 + 100] lt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let dmax = mx(dmax, mean(v(fsb_$x)[k0, k0 + 100] gt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let k0 = floor(35u / dt + 0.5)
  let dmax = mx(dmax, mean(v(pd_$x)[k0, k0 + 100] gt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let dmax = mx(dmax, mean(v(pdb_$x)[k0, k0 + 100] lt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let k0 = floor(40u / dt + 0.5)
  let dmax = mx(dmax, mean(v(ten_$x)[k0, k0 + 100] gt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let dmax = mx(dmax, mean(v(tenb_$x)[k0, k0 + 100] lt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let k0 = floor(45u / dt + 0.5)
  let dmax = mx(dmax, mean(v(fs_$x)[k0, k0 + 100] gt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
  let dmax = mx(dmax, mean(v(fsb_$x)[k0, k0 + 100] lt (0.5 * v(av_$x)[k0, k0 + 100])) * 101)
end

* DVDD trip points: DVDD where the sense node s crosses AVDD / 2
* rising over the 5-15 us ramp, falling over the 55-65 us ramp (linear DVDD,
* so the count of samples on each side gives the crossing)
foreach x b c1 c2
  let k0 = floor(5u / dt + 0.5)
  let k1 = floor(15u / dt + 0.5)
  let nhi = mean(v(x{$x}.s)[k0, k1] gt (0.5 * v(av_$x)[k0, k1])) * (k1 - k0 + 1)
  let trip_r_$x = vecmax(v(dv_$x)[k0, k1]) * (nhi - 0.5) / (k1 - k0)
  let k0 = floor(55u / dt + 0.5)
  let k1 = floor(65u / dt + 0.5)
  let nlo = mean(v(x{$x}.s)[k0, k1] lt (0.5 * v(av_$x)[k0, k1])) * (k1 - k0 + 1)
  let trip_f_$x = vecmax(v(dv_$x)[k0, k1]) * (1 - (nlo - 0.5) / (k1 - k0))
end

* the force must have had something to override
* shifters holding 1 (q above AVDD / 2) while DVDD is 0: at power-up (a1, a2,
* a3 at 94.9 us; b, c1, c2 at 4.9 us) and after DVDD is lost (b, c1, c2 at
* 69.9 us); 27 means every shifter held the state the sense had to override
let held = 0
foreach x a1 a2 a3
  let kk = floor(94.9u / dt + 0.5)
  let held = held + (v(x{$x}.xpd.q)[kk] gt (0.5 * v(av_$x)[kk])) + (v(x{$x}.xts.q)[kk] gt (0.5 * v(av_$x)[kk])) + (v(x{$x}.xfs.q)[kk] gt (0.5 * v(av_$x)[kk]))
end
foreach x b c1 c2
  foreach tc 4.9 69.9
    let kk = floor($tc * 1u / dt + 0.5)
    let held = held + (v(x{$x}.xpd.q)[kk] gt (0.5 * v(av_$x)[kk])) + (v(x{$x}.xts.q)[kk] gt (0.5 * v(av_$x)[kk])) + (v(x{$x}.xfs.q)[kk] gt (0.5 * v(av_$x)[kk]))
  end
end

* shifters let go of a held 1 before the sense releases the outputs
* DVDD where each shifter's q falls through AVDD / 2 on the 5-15 us ramp
* (inputs low); margin = rising trip less the latest of the three
let margin = 10
let flipmax = 0
foreach x b c1 c2
  let k0 = floor(5u / dt + 0.5)
  let k1 = floor(15u / dt + 0.5)
  let nq1 = mean(v(x{$x}.xpd.q)[k0, k1] gt (0.5 * v(av_$x)[k0, k1])) * (k1 - k0 + 1)
  let nq2 = mean(v(x{$x}.xts.q)[k0, k1] gt (0.5 * v(av_$x)[k0, k1])) * (k1 - k0 + 1)
  let nq3 = mean(v(x{$x}.xfs.q)[k0, k1] gt (0.5 * v(av_$x)[k0, k1])) * (k1 - k0 + 1)
  let flip = vecmax(v(dv_$x)[k0, k1]) * (mx(mx(nq1, nq2), nq3) - 0.5) / (k1 - k0)
  let flipmax = mx(flipmax, flip)
  let margin = -mx(-margin, -(trip_r_$x - flip))
end

* static currents, mean over the last 2.9 us of each settled state
* b, c1, c2 states (window start, name): DVDD 0 before it comes up; DVDD up
* with PD TEN FS = 000, 100, 110, 111, 011, 001, 000, 111; DVDD lost with
* the shifters holding 1s, then inputs 0; DVDD back, 000 and 111. Each state
* prints the worst of b, c1, c2 (AVDD + DVDD); a1, a2, a3 (DVDD 0 throughout,
* well after their ramps) print as one.
let imax = 0
let iavmax = 0
let idvmax = 0
set tw = ( 2 17 22 27 32 37 42 47 52 67 72 87 92 )
set nm = ( pre_dvdd in_000 in_100 in_110 in_111 in_011 in_001 in_000_again in_111_again lost_held_111 lost_in_000 back_000 back_111 )
foreach nx 1 2 3 4 5 6 7 8 9 10 11 12 13
  let ist = 0
  foreach x b c1 c2
    let k0 = floor($tw[$nx] * 1u / dt + 0.5)
    let k1 = floor(($tw[$nx] + 2.9) * 1u / dt + 0.5)
    let iav = -mean(i(vav_$x)[k0, k1])
    let idv = mean(i(vdc_$x)[k0, k1])
    let iavmax = mx(iavmax, iav)
    let idvmax = mx(idvmax, idv)
    let ist = mx(ist, iav + idv)
  end
  let imax = mx(imax, ist)
  let st_$nx = ist * 1e9
end
let ist = 0
foreach x a1 a2 a3
  foreach tq 62 92
    let k0 = floor($tq * 1u / dt + 0.5)
    let k1 = floor(($tq + 2.9) * 1u / dt + 0.5)
    let iav = -mean(i(vav_$x)[k0, k1])
    let idv = mean(i(vdc_$x)[k0, k1])
    let iavmax = mx(iavmax, iav)
    let idvmax = mx(idvmax, idv)
    let ist = mx(ist, iav + idv)
  end
end
let imax = mx(imax, ist)
let st_a = ist * 1e9

* sense current from AVDD, DVDD = 0 (a2) and in range (c1, c2), 92-95 us
let k0 = floor(92u / dt + 0.5)
let k1 = floor(94.9u / dt + 0.5)
foreach x a2 c1 c2
  let pk = @n.x{$x}.xsk.nsg13_hv_pmos[ids]
  let pf = @n.x{$x}.xsf.nsg13_hv_pmos[ids]
  let ep = @n.x{$x}.xep.nsg13_hv_pmos[ids]
  let isen_$x = mean(abs(pk[k0, k1]) + abs(pf[k0, k1]) + abs(ep[k0, k1]))
end

let ctl_errors = err_a + err_b + err_c
let r_mv = ramp_max * 1000
let d_ns = dmax * 5
let s_na = imax * 1e9
let sav_na = iavmax * 1e9
let sdv_na = idvmax * 1e9
let sen0_na = isen_a2 * 1e9
let sen1_na = isen_c1 * 1e9
let sen2_na = isen_c2 * 1e9
echo "ctl_errors = $&ctl_errors"
echo "ctl_errors_a = $&err_a"
echo "ctl_errors_b = $&err_b"
echo "ctl_errors_c = $&err_c"
echo "ctl_ramp_out_max_mv = $&r_mv"
echo "ctl_delay_max_ns = $&d_ns"
echo "ctl_held_ones = $&held"
echo "ctl_shift_flip_v_max = $&flipmax"
echo "ctl_release_margin_v = $&margin"
echo "ctl_static_na = $&s_na"
echo "ctl_static_avdd_na = $&sav_na"
echo "ctl_static_dvdd_na = $&sdv_na"
foreach nx 1 2 3 4 5 6 7 8 9 10 11 12 13
  let stn = st_$nx
  echo "ctl_static_na_$nm[$nx] = $&stn"
end
echo "ctl_static_na_case_a = $&st_a"
echo "ctl_sense_dvdd0_na = $&sen0_na"
echo "ctl_sense_dvdd108_avdd132_na = $&sen1_na"
echo "ctl_sense_dvdd132_avdd114_na = $&sen2_na"
echo "ctl_trip_rise_v_avdd120 = $&trip_r_b"
echo "ctl_trip_rise_v_avdd132 = $&trip_r_c1"
echo "ctl_trip_rise_v_avdd114 = $&trip_r_c2"
echo "ctl_trip_fall_v_avdd120 = $&trip_f_b"
echo "ctl_trip_fall_v_avdd132 = $&trip_f_c1"
echo "ctl_trip_fall_v_avdd114 = $&trip_f_c2"
.endc
.end
