* All-MOS divider: the sense copy MS against the sink sets the threshold. Dead loop:
* S low, KS = NOR(S, PD, FS) high, the kick pulls PG down; MS beats the sink near 0.25 to
* 0.6 of the final current and the kick lets go. PD or FS block the kick, turn the sink
* off and ground VB1, so every restart begins from the same dead state.
.subckt dowref_start VDD VSS PG VB1 PD PDB FS FSB KS
* sense copy: an eighth of a mirror unit, 1.4 times the sink or more at the final Iout
XMS  s   PG  VDD VDD sg13_lv_pmos w=2.5u l=8u
* C_S, MIM 13x13 um (about 0.25 pF): filters S; 1 pF held the kick on until the loop
* overshot 2 to 3 times (doc/failures.md)
XCS  s   VSS cap_cmim w=13u l=13u
* sink, thick oxide: less overdrive at AVDD than the old thin-oxide stack (four 0.15u/15u),
* so it falls less hot; 0.28 of MS's final current at ss_hot (was 0.16), 0.71 at most
* (ff, -40 C, 1.32 V). Gate on PDB; the kit's HV model draws no gate current (F4)
XMLa s   PDB VSS VSS sg13_hv_nmos w=0.3u l=10u
* S held low in PD; off NMOS at minimum length, since the kit's long NMOS leak more
XSPD s   PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* NOR
XNP1 ks  s   n1  VDD sg13_lv_pmos w=1u l=0.13u
XNP2 n1  PD  n2  VDD sg13_lv_pmos w=1u l=0.13u
XNP3 n2  FS  VDD VDD sg13_lv_pmos w=1u l=0.13u
XNN1 ks  s   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNN2 ks  PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNN3 ks  FS  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* kick: two 0.5u/1.5u in series, a few uA: a stronger kick pulled PG past the running
* point and every restart peaked at 2.2 to 2.5 times the final current (doc/failures.md)
XMK1 PG  ks  k1  VSS sg13_lv_nmos w=0.5u l=1.5u
XMK2 k1  ks  VSS VSS sg13_lv_nmos w=0.5u l=1.5u
* VB1 to VSS in PD and FS
XV1P VB1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XV1F VB1 FS VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends dowref_start
