* dowref_bias: the 2I tail of the core pair and the amplifier's tail bias.
* M7 (in dowref_core) feeds I into NR. M8 is a replica of M2 (same units, same
* current, gate on VB2), so its source n9 sits at V(NT) and VDS9 = VDS10 at every
* temperature: M9:M10 stays 1:2 even where both leave saturation hot. M9 and M10
* share gate NB, which follows NR through the enable switches; NB also biases the
* amplifier's tail. Power-down (PD) and the forced-start check (FS) cut NB from NR
* and ground NB and VB2; PD also opens the emitter switch VE.
.subckt dowref_bias VDD VSS VB2 NT NR NB VE PD PDB FS FSB
* replica of M2: four 18u/16u units at I, as M2
XM8a NR VB2 n9 VSS sg13_lv_nmos w=18u l=16u ng=2
XM8b NR VB2 n9 VSS sg13_lv_nmos w=18u l=16u ng=2
XM8c NR VB2 n9 VSS sg13_lv_nmos w=18u l=16u ng=2
XM8d NR VB2 n9 VSS sg13_lv_nmos w=18u l=16u ng=2
* tail mirror 1:2, unit 12u/24u (288 um2): M9 against M10 enters Iout about twice
* (M2 takes 2*I10 - I3), so 8u/8u units gave 3.8 % of Iout sigma alone; W/L = 1/2 runs
* them in strong inversion (NB 0.5 to 0.66 V), where the current is less sensitive to
* VTH. M10 is two units.
XM9   n9 NB VSS VSS sg13_lv_nmos w=12u l=24u ng=2
XM10a NT NB VSS VSS sg13_lv_nmos w=12u l=24u ng=2
XM10b NT NB VSS VSS sg13_lv_nmos w=12u l=24u ng=2
* NR to NB: two series pass switches (gates PDB, FSB); no DC current, minimum size
XSP NR  PDB nb1 VSS sg13_lv_nmos w=0.5u l=0.13u
XSF nb1 FSB NB  VSS sg13_lv_nmos w=0.5u l=0.13u
* NB and VB2 held at VSS in PD or FS: the loop is dead and restarts from a known state
XNBP NB  PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNBF NB  FS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XV2P VB2 PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XV2F VB2 FS VSS VSS sg13_lv_nmos w=1u l=0.13u
* emitter switch VE to VSS: 20 uA through about 70 ohm at VGS=1.14 V is under 2 mV
* (budget 10 mV); open in PD
XSE VE PDB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends dowref_bias
