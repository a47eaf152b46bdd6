* Estimated wiring capacitance on the nets between the blocks; each block's own comes from
* its extraction. Floorplan estimate: the core 209 x 143 um in the middle, bias and
* amplifier on its left, start-up above, the output block on its right, the level shifters
* below; Metal2 and Metal3 at 0.15 fF/um with neighbours. Included inside the analog top,
* and by the decks that wire the leaf cells by hand, with the same instance and net names.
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
