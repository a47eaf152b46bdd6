* Tail 2I of the pair from M7's current. M8 replicates M2 (gate VB2), so n9 sits at NT
* and M9:M10 holds 1:2 even where both leave saturation hot.
.subckt dowref_bias VDD VSS VB2 NT NR VE PD PDB FS FSB
* replica of M2
XM8a NR VB2 n9 VSS sg13_lv_nmos w=18u l=16u ng=2
XM8b NR VB2 n9 VSS sg13_lv_nmos w=18u l=16u ng=2
XM8c NR VB2 n9 VSS sg13_lv_nmos w=18u l=16u ng=2
XM8d NR VB2 n9 VSS sg13_lv_nmos w=18u l=16u ng=2
* tail mirror 1:2, unit 24u/24u: W/L 1 keeps NR low hot (doc/failures.md, F16), 576 um2 for matching
XM9   n9 NB VSS VSS sg13_lv_nmos w=24u l=24u ng=4
XM10a NT NB VSS VSS sg13_lv_nmos w=24u l=24u ng=4
XM10b NT NB VSS VSS sg13_lv_nmos w=24u l=24u ng=4
* NB follows NR through the enable switches; no DC current
XSP NR  PDB nb1 VSS sg13_lv_nmos w=0.5u l=0.13u
XSF nb1 FSB NB  VSS sg13_lv_nmos w=0.5u l=0.13u
* PD or FS: NB and VB2 to VSS, the loop dead and restarted from a known state
XNBP NB  PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNBF NB  FS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XV2P VB2 PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XV2F VB2 FS VSS VSS sg13_lv_nmos w=1u l=0.13u
* emitter switch: 20 uA through about 70 ohm, under 2 mV; open in PD
XSE VE PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends dowref_bias
