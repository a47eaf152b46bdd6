* Estimated wiring capacitance outside the drawn core (its own comes from extraction).
* Floorplan estimate: the core 209 x 143 um in the middle, bias and amplifier on its left,
* start-up above, the output block on its right, the level shifters below; Metal2 and
* Metal3 at 0.15 fF/um with neighbours. Included inside the analog top, and by the decks
* that wire the leaf cells by hand, with the same instance and net names.
* between blocks
Cw_pg    pg   VSS 45f
Cw_d1    d1   VSS 15f
Cw_vb1   vb1  VSS 20f
Cw_vb2   vb2  VSS 25f
Cw_nt    nt   VSS 12f
Cw_nr    nr   VSS 12f
Cw_ve    ve   VSS 20f
Cw_pd    pd   VSS 40f
Cw_pdb   pdb  VSS 45f
Cw_fs    fs   VSS 35f
Cw_fsb   fsb  VSS 35f
Cw_ten   ten  VSS 25f
Cw_tenb  tenb VSS 25f
Cw_ks    ks   VSS 20f
* inside the blocks not drawn yet: every net, local wires of a few um
Cw_na    xamp.na   VSS 3f
Cw_cs    xamp.cs   VSS 3f
Cw_tb    xamp.tb   VSS 3f
Cw_nb    xbias.nb  VSS 15f
Cw_n9    xbias.n9  VSS 8f
Cw_s     xstart.s  VSS 3f
Cw_nd    xout.nd   VSS 5f
Cw_po    xout.po   VSS 5f
Cw_pf    xout.pf   VSS 15f
Cw_p1    xout.p1   VSS 5f
Cw_tm    xout.tm   VSS 3f
Cw_tm2   xout.tm2  VSS 3f
Cw_byg   xout.byg  VSS 3f
Cw_byd   xout.byd  VSS 3f
Cw_bya   xout.bya  VSS 3f
Cw_byab  xout.byab VSS 3f
Cw_pp    xout.pp   VSS 2f
Cw_ppg   xout.ppg  VSS 3f
Cw_nng   xout.nng  VSS 3f
Cw_ya    xout.ya   VSS 2f
Cw_yd    xout.yd   VSS 2f
Cw_ppd   xout.ppd  VSS 3f
Cw_bye   xout.bye  VSS 2f
Cw_hd    xout.hd   VSS 3f
Cw_rd    xout.rd   VSS 3f
Cw_xo    xout.xo   VSS 8f
Cw_xt    xout.xt   VSS 8f
Cw_vcp   xout.vcp  VSS 10f
Cw_vbg   xout.vbg  VSS 10f
Cw_vb    xout.vb   VSS 3f
Cw_vq    xout.vq   VSS 2f
Cw_vr    xout.vr   VSS 2f
Cw_ct    xamp.ct   VSS 2f
Cw_nb1   xbias.nb1 VSS 2f
Cw_n1    xstart.n1 VSS 1f
Cw_n2    xstart.n2 VSS 1f
Cw_k1    xstart.k1 VSS 1f
Cw_pk    xout.pk   VSS 2f
Cw_ng    xout.ng   VSS 3f
Cw_yb    xout.yb   VSS 3f
Cw_ctl_s     xctl.s      VSS 2f
Cw_ctl_en    xctl.en     VSS 2f
Cw_ctl_sp    xctl.sp     VSS 2f
Cw_ctl_pd_ib xctl.xpd.ib  VSS 2f
Cw_ctl_pd_a  xctl.xpd.a   VSS 2f
Cw_ctl_pd_q  xctl.xpd.q   VSS 2f
Cw_ctl_pd_m  xctl.xpd.m   VSS 2f
Cw_ctl_ts_ib xctl.xts.ib  VSS 2f
Cw_ctl_ts_a  xctl.xts.a   VSS 2f
Cw_ctl_ts_q  xctl.xts.q   VSS 2f
Cw_ctl_ts_m  xctl.xts.m   VSS 2f
Cw_ctl_fs_ib xctl.xfs.ib  VSS 2f
Cw_ctl_fs_a  xctl.xfs.a   VSS 2f
Cw_ctl_fs_q  xctl.xfs.q   VSS 2f
Cw_ctl_fs_m  xctl.xfs.m   VSS 2f
