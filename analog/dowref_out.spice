* IOUT and ATEST. The core's unit (W/L 2.5) sits near 0.3 V of VDSsat hot, too much to
* cascode under 0.44 V, so a half unit is mirrored once more onto PO, a diode at the copies' density;
* the copies on PO and their cascodes then each sit 50 mV or more over VDSsat with the
* pin at 0.7 V, 1.14 V, 125 C (doc/failures.md).
.subckt dowref_out VDD VSS PG IOUT ATEST TEN TENB PD PDB FS FSB KS
* half a unit, I/2; its VSD follows AVDD as the core's do
XMH   nd    PG   VDD VDD sg13_lv_pmos w=10u l=8u
* NMOS 1:1, L 48u: XNC's VDS follows AVDD through PO while XND's does not, so its
* output conductance reaches line_reg
XND   nd    nd   VSS VSS sg13_lv_nmos w=8u l=48u
XNC   pk    nd   VSS VSS sg13_lv_nmos w=8u l=48u
* PO's path to VSS cut in PD: the long NMOS leaks over 100 nA off at ff, 125 C
XNPS  po    PDB  pk  VSS sg13_lv_nmos w=2u l=0.13u
* PO diode at I/2: half of a copy
XPO   po    po   VDD VDD sg13_lv_pmos w=60u l=4u ng=6
* copies W/L 30 in 10 um fingers (the kit's PMOS model bends above about 15 um a finger)
XMCO  XO    po   VDD VDD sg13_lv_pmos w=120u l=4u ng=12
XMCT  XT    po   VDD VDD sg13_lv_pmos w=120u l=4u ng=12
* cascodes: W/L 320, weak inversion, VDSsat near its 0.14 V floor at 125 C
XMKO  IOUT  VCP  XO  VDD sg13_lv_pmos w=160u l=0.5u ng=16
XMKT  KT    VBG  XT  VDD sg13_lv_pmos w=160u l=0.5u ng=16
* ATEST's switch, on at VSG = V(ATEST): 60u keeps its VSD near 1.5 mV at 0.7 V, 1.14 V,
* 125 C; its drain on ATEST is the inner fingers, the pin's only junction
XMSW  ATEST TENB KT  VDD sg13_lv_pmos w=60u l=0.13u ng=6

* cascode gate VB = VDD - VSD(XMBT) - VSG(XMBR), both from PG: a bias chain hung on PO
* left the loop deck's operating point unsolved at ss_cold
XMBF  NG    PG   VDD VDD sg13_lv_pmos w=2.5u l=8u
XMNB  NG    NG   VSS VSS sg13_lv_nmos w=2u l=8u
XMNS  VB    NG   VSS VSS sg13_lv_nmos w=2u l=8u
* a unit at an eighth of its saturated current: VSD a fraction of the unit's VDSsat
XMBT  YB    PG   VDD VDD sg13_lv_pmos w=20u l=8u ng=2
* diode in strong inversion: W sets the split of 0.44 V between copy and cascode
* (+0.3u is about -4 mV on the copy); 50 mV or more on each at the crossed corners
XMBR  VB    VB   YB  VDD sg13_lv_pmos w=3.35u l=4u

* power-down: PO, VB cut off and the cascode gates lifted to VDD (VBG below)
XPOU  po    PDB  VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XMSP  VCP   PD   VB  VDD sg13_lv_pmos w=0.5u l=1u
XMPU  VCP   PDB  VDD VDD sg13_lv_pmos w=0.5u l=0.5u

* ATEST's cascode gate VBG from a chain of its own, a copy of VB's: on VCP, KT's swing
* at each load of route kicked IOUT's cascode gate by 60 mV. At a quarter of the current
* in narrow devices it missed VB by tens of mV and left the ATEST copy 28 mV over VDSsat
XMNT  VBT   NG   VSS VSS sg13_lv_nmos w=2u l=8u
XMBU  YT    PG   VDD VDD sg13_lv_pmos w=20u l=8u ng=2
XMBS  VBT   VBT  YT  VDD sg13_lv_pmos w=3.35u l=4u
* as XMSP and XMPU: VBT left to float low in PD, since the long XMNT leaks with VBT high
XMSQ  VBG   PD   VBT VDD sg13_lv_pmos w=0.5u l=1u
XMPT  VBG   PDB  VDD VDD sg13_lv_pmos w=0.5u l=0.5u
* route off: the ATEST copy's current steered to VSS, so that copy and cascode never
* switch; switched, their charge reached PO and IOUT moved 20 % at each load of route
* (doc/failures.md). XMSW then sits at VSG near -0.5 V
XMDN  KT    TENB kd  VSS sg13_lv_nmos w=1u l=0.5u
* into a diode near the pin's level (VGS 0.5 V at I): KT moves by tens of mV at a load
XMDD  kd    kd   ke  VSS sg13_lv_nmos w=3u l=1u
* open in PD, where the cascodes are off; L 1u: at 0.5u it leaked 9 nA more at ff, 125 C,
* at W/L 1/4 it starved the diode at ss, 125 C and IOUT moved 7 % at the load of route
XMDE  ke    PDB  VSS VSS sg13_lv_nmos w=1u l=1u
.ends dowref_out
