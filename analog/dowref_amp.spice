* Holds V(D1) = V(VB2): D1 on the diode side, so D1 rising raises PG.
* Systematic offset -5 to -8 mV at tt (iout): na sits near VDD - 0.4 V and PG near
* VDD - 0.66 V, so the pair's drains differ; it moves M3's VSD against M4's by as much.
.subckt dowref_amp VDD VSS D1 VB2 PG PDB FSB
* pair 8u/2u in weak inversion: its VGS leaves PG room to reach VDD - 0.68 V at fs, -40 C, 1.14 V
XMA  na  D1  cs  VSS sg13_lv_nmos w=8u l=2u
XMB  PG  VB2 cs  VSS sg13_lv_nmos w=8u l=2u
XLA  na  na  VDD VDD sg13_lv_pmos w=2u l=8u
XLB  PG  na  VDD VDD sg13_lv_pmos w=2u l=8u
* tail bias: a sixteenth of the mirror unit (I/16) into a weak-inversion diode; the tail
* copies it with VDSsat near 0.1 V, saturated with VB2 at 0.42 V (125 C); no current
* while the loop is dead
XTF  tb  PG  VDD VDD sg13_lv_pmos w=2.5u l=16u
XTD  tb  tb  VSS VSS sg13_lv_nmos w=8u l=2u
XMT  ct  tb  VSS VSS sg13_lv_nmos w=8u l=2u
* tail cut in PD: a short device leaks far less than the wide tail (doc/failures.md, F4)
XTS  cs  PDB ct  VSS sg13_lv_nmos w=2u l=0.13u
* PG to VDD in PD and FS
XPUP PG  PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUF PG  FSB VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends dowref_amp
