* dowref_start: start-up of the self-biased loop. A small PMOS copy on PG (MS)
* against a long NMOS sink (XMLa-d) is the all-MOS divider that sets the threshold: with
* the loop dead, MS gives leakage only, node S sits low, KS goes high and MK pulls PG
* down; once MS gives more than the sink can take (a loop current of about 1 uA)
* S rises and the kick lets go. Blocked in PD and FS; FS and PD also ground VB1.
.subckt dowref_start VDD VSS PG VB1 PD PDB FS FSB
* sense copy 10u/8u: a quarter of a mirror unit, about 2.5 uA running
XMS  s   PG  VDD VDD sg13_lv_pmos w=10u l=8u
* sink: four 0.15u/15u in series, gates on VDD (W/L = 1/400): a few hundred nA, the
* threshold and the static current after start; holds S low when PG is at VDD
XMLa s   VDD l1  VSS sg13_lv_nmos w=0.15u l=15u
XMLb l1  VDD l2  VSS sg13_lv_nmos w=0.15u l=15u
XMLc l2  VDD l3  VSS sg13_lv_nmos w=0.15u l=15u
XMLd l3  VDD VSS VSS sg13_lv_nmos w=0.15u l=15u
* inverter S to KS, minimum devices; S sits at a rail when settled, no static current
XIP  ks  s   VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XIN  ks  s   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* kick 2u/0.5u, in series with the PDB and FSB blocks
XMK  PG  ks  k1  VSS sg13_lv_nmos w=2u l=0.5u
XKP  k1  PDB k2  VSS sg13_lv_nmos w=2u l=0.13u
XKF  k2  FSB VSS VSS sg13_lv_nmos w=2u l=0.13u
* VB1 grounded in PD and FS
XV1P VB1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XV1F VB1 FS VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends dowref_start
