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
* inside the blocks not drawn yet
Cw_na    xamp.na   VSS 3f
Cw_cs    xamp.cs   VSS 3f
Cw_tb    xamp.tb   VSS 3f
Cw_nb    xbias.nb  VSS 15f
Cw_n9    xbias.n9  VSS 8f
Cw_s     xstart.s  VSS 3f
Cw_ks    xstart.ks VSS 3f
Cw_nd    xout.nd   VSS 5f
Cw_po    xout.po   VSS 15f
Cw_xo    xout.xo   VSS 8f
Cw_xt    xout.xt   VSS 8f
Cw_vcp   xout.vcp  VSS 10f
Cw_vcpt  xout.vcpt VSS 10f
Cw_vb    xout.vb   VSS 3f
