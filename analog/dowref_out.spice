* IOUT and ATEST. A half unit from PG is mirrored once more onto PO, a diode at the copies'
* density; the copies take their gate PF from PO through two low-pass sections, so
* that PG's ripple, which the loop cannot follow at 1 MHz, does not reach them. A timer from
* a copy of the bias current holds a bypass across the sections through every start and
* restart, with a second diode on PO, and opens it once the loop has settled.
.subckt dowref_out VDD VSS PG IOUT ATEST TEN TENB PD PDB FS FSB KS
* half a unit, I/2; its VSD follows AVDD as the core's do
XMH   nd    PG   VDD VDD sg13_lv_pmos w=10u l=8u
* NMOS 1:1 at W/L 1/4: VDSsat near 0.25 V, under the 0.33 V that the thick-oxide PO
* leaves at ss, -40 C, 1.14 V. L 96u for XNC's output conductance, whose VDS follows
* AVDD through PO: line_reg read 1.9 % at ss, -40 C with L 24u, 1.57 % at ss, 125 C
* with L 48u
XND   nd    nd   VSS VSS sg13_lv_nmos w=24u l=96u ng=2
XNC   pk    nd   VSS VSS sg13_lv_nmos w=24u l=96u ng=2
* PO's path to VSS cut in PD: the long NMOS leaks over 100 nA off at ff, 125 C
XNPS  po    PDB  pk  VSS sg13_lv_nmos w=2u l=0.13u
* PO diode at I/2, half of a copy. Thick oxide: no gate current through the filter's
* sections (a thin copy draws 1 nA at ff, 125 C)
XPO   po    po   VDD VDD sg13_hv_pmos w=240u l=4u ng=24
* copies W/L 120, 1920 um2 each for the test copy's matching: at 480 um2 the thick oxide
* put ATEST 1.24 % off IOUT in one of 30 samples at tt (0.60 % at 1920 um2)
XMCO  XO    PF   VDD VDD sg13_hv_pmos w=480u l=4u ng=48
XMCT  XT    PF   VDD VDD sg13_hv_pmos w=480u l=4u ng=48

* the two sections: an NMOS with its gate on AVDD (VGS = AVDD - PO) beside a PMOS in its
* AVDD well with its gate on VSS (VSG = PO). PO sits low at ss, -40 C, where the NMOS
* conducts, and high when hot, where the PMOS does: NMOS alone gave a time constant of
* 9.4 us at ff, 125 C. Their junctions to VSS are under 1 fF against PF's 15 fF of wiring
XR1   po    VDD  p1  VSS sg13_lv_nmos w=0.15u l=2u
XR1P  po    VSS  p1  VDD sg13_lv_pmos w=0.15u l=2u
XR2   p1    VDD  PF  VSS sg13_lv_nmos w=0.15u l=0.5u
XR2P  p1    VSS  PF  VDD sg13_lv_pmos w=0.15u l=0.5u
* every capacitor on p1 and PF is AVDD-referred: thick-oxide PMOS in inversion, MIM with
* its bottom plate on AVDD. Above the poles PF's ripple is C(PF to VSS) over C(PF):
* 90x90 um of MIM (12 pF, over other devices when drawn) beside the copies' gates for
* -57 dB at ss, -40 C; 127x127 um more held the start at ss, 125 C over its margin
* 100 um2 on p1, 200 um2 on PF (w is the total width): with the copies' gates they set the two poles
XC1   VDD   p1   VDD VDD sg13_hv_pmos w=10u l=10u ng=2
XC2a  VDD   PF   VDD VDD sg13_hv_pmos w=10u l=10u ng=10
XC2b  VDD   PF   VDD VDD sg13_hv_pmos w=10u l=10u ng=10
XM2   PF    VDD  cap_cmim w=90u l=90u   ; drawn as two 45x90 halves: MIM.g allows 5625 um2 a MIM

* bypass across both sections while byd is high: transmission gates, since PO sits 0.3 to
* 0.9 V above VSS, where neither device alone conducts at every corner; half-size
* dummies on PF's side
XB1N  po    byd  p1  VSS sg13_lv_nmos w=1u l=0.13u
XB1P  po    byg  p1  VDD sg13_lv_pmos w=1u l=0.13u
XB2N  p1    byd  PF  VSS sg13_lv_nmos w=1u l=0.13u
XB2P  p1    byg  PF  VDD sg13_lv_pmos w=1u l=0.13u
XD2N  PF    byg  PF  VSS sg13_lv_nmos w=0.5u l=0.13u
XD2P  PF    byd  PF  VDD sg13_lv_pmos w=0.5u l=0.13u
* pre-charge while bya is high: a copy of XPO and a sink at XND's W/L double PO's
* current, so that PO and the sections slew from AVDD twice as fast. On PO, whose diode
* takes an off switch's leakage with microvolts: the same leakage into PF sets a drop
* across the sections (4.5 mV at ff, 125 C). Cut at both gates through small switches:
* cutting the drains moved the large devices' channel charge onto nd and PO (IOUT -15 %)
XPP   ppd   ppg  VDD VDD sg13_hv_pmos w=240u l=4u ng=24
XS1N  ppg   bya  po  VSS sg13_lv_nmos w=0.5u l=0.13u
XS1P  ppg   byab po  VDD sg13_lv_pmos w=0.5u l=0.13u
XPGU  ppg   bya  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* carries 5 uA: its drop only moves XPP's drain
XB3N  ppd   bya  po  VSS sg13_lv_nmos w=1u l=0.13u
XB3P  ppd   byab po  VDD sg13_lv_pmos w=1u l=0.13u
* a quarter of XND's area: on nd while the pre-charge runs, and nd's load set the ss, 125 C
* start (13.0 us with XND's size); it sinks about 5 % short at ss, -40 C until the cut
XNP   pp    nng  VSS VSS sg13_lv_nmos w=12u l=48u ng=1
XS2   nng   bya  nd  VSS sg13_lv_nmos w=0.5u l=0.13u
XNGD  nng   bye  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* cut in PD; 1u, since 2u leaked 12 nA at ff, 125 C
XNPD  ppd   PDB  pp  VSS sg13_lv_nmos w=1u l=0.13u
* holds ppd once cut: left floating it stopped a model bench run (F35)
XPPD  ppd   bye  VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* timers: I/80 from PG into C_T, reset in PD, in FS, while the start-up kicks and in a
* dip of AVDD; tm opens the bypass, tm2 cuts the pre-charge
* 0.5u/16u against the unit's 20u/8u: I/80, a tenth of a microamp
XTI   tm    PG   VDD VDD sg13_lv_pmos w=0.5u l=16u
* sized at ss, 125 C, where the loop settles slowest: at 45x45 um the bypass opened with
* IOUT still 1.2 % from final there (0.02 % at tt)
XCT   tm    VSS  cap_cmim w=57u l=57u
XTRP  tm    PD   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTRF  tm    FS   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTRK  tm    KS   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* the pre-charge's own: on tm it ran 6 us longer at ss, 125 C, where it holds IOUT 3 %
* low, and the start took 15.2 us
XTI2  tm2   PG   VDD VDD sg13_lv_pmos w=0.5u l=16u
XCT2  tm2   VSS  cap_cmim w=45u l=45u
XTRP2 tm2   PD   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTRF2 tm2   FS   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTRK2 tm2   KS   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* dip: the loop comes back from one without a kick, and with the timers charged the
* bypass opened with IOUT 30 % low (F42). hd keeps AVDD's level through a diode; AVDD
* some 0.4 V under it turns XDS on, and rd, at hd, resets both timers
* small: it carries only hd's leakage, and its drop sets where the dip trips
XDH   hd    hd   VDD hd  sg13_lv_pmos w=0.3u l=1u
* 0.6 pF: hd sags 0.19 V over a dip to 0.6 V for 20 us at ss, 125 C
XCH   hd    VSS  cap_cmim w=20u l=20u
* L 2u: at 1u/0.13u its leakage added 3 nA in PD at ff, 125 C
XDS   rd    VDD  hd  hd  sg13_lv_pmos w=0.3u l=2u
* thick oxide, nearly off at an AVDD of 0.5 V, where XDS has to lift rd
XDL   rd    VDD  VSS VSS sg13_hv_nmos w=0.3u l=4u
* as XTRP: tm at 0.2 mV 4 us into a dip to 0.5 V at ss, 125 C
XTRD  tm    rd   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XTRD2 tm2   rd   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* low trip (strong NMOS) on tm2, then two inverters for a sharp edge: tm2 rises at 40
* mV/us. The four after the trips are thick oxide: thin ones leaked about 40 nA in PD at
* ff, 125 C, and more at L 0.5u
XIAP  ya    tm2  VDD VDD sg13_lv_pmos w=0.15u l=2u
XIAN  ya    tm2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* slows ya's edge to tens of ns: with ya switching in about 1 ns ngspice lost its
* timestep at ff, -40 C, 1.14 V
XCYA  ya    VSS  cap_cmim w=4u l=4u
XIBP  byab  ya   VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XIBN  byab  ya   VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XIEP  bya   byab VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XIEN  bya   byab VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* bya's edge slowed as ya's: with the dip's reset added, the loop deck lost its timestep
* at this edge at ss, -40 C with the capacitors' best corner
XCYB  bya   VSS  cap_cmim w=4u l=4u
* bye rises once bya is down, and the pull-downs of ppd and nng wait for it: on byab,
* XPPD pulled PO 40 mV down through XB3 before it opened, and IOUT rose 3.4 % at tt
XIGP  bye   bya  VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XIGN  bye   bya  VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* high trip (strong PMOS): byd falls later and opens the bypass
XICP  yd    tm   VDD VDD sg13_lv_pmos w=1u l=0.13u
XICN  yd    tm   VSS VSS sg13_lv_nmos w=0.15u l=2u
XIDP  byg   yd   VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XIDN  byg   yd   VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XIFP  byd   byg  VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XIFN  byd   byg  VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* cascodes: W/L 69 at L 0.35u, for the drain's capacitance to AVDD (its n-well)
XMKO  IOUT  VCP  XO  VDD sg13_lv_pmos w=24u l=0.35u ng=3
XMKT  KT    VBG  XT  VDD sg13_lv_pmos w=24u l=0.35u ng=3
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
* diode in strong inversion: W sets the split between copy and cascode; 1.8u for the
* 24u/0.35u cascode, whose VSG is larger (3.35u with 160u/0.5u)
XMBR  VB    VB   YB  VDD sg13_lv_pmos w=1.8u l=4u

* PD and FS: PO lifted to VDD, PF with it through the bypass (closed while the timer is
* reset), VB cut off and the cascode gates lifted to VDD (VBG below)
XPOU  po    PDB  VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XPOF  po    FSB  VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XMSP  vq    PD   VB  VDD sg13_lv_pmos w=0.5u l=1u
XMPU  VCP   PDB  VDD VDD sg13_lv_pmos w=0.5u l=0.5u
* VCP low-passed to AVDD: PG's ripple through the chain moved VCP, and the copies' VSD
* with it (-7 dB of AVDD's ripple at ss_cold); bypassed with PF's sections. Megohms of
* NMOS at L 8u into 2.4 pF of MIM: -40 dB at ss_cold
XRV   vq    VDD  VCP VSS sg13_lv_nmos w=0.15u l=8u
XCV   VCP   VDD  cap_cmim w=40u l=40u
XB4N  vq    byd  VCP VSS sg13_lv_nmos w=0.5u l=0.13u
XB4P  vq    byg  VCP VDD sg13_lv_pmos w=0.5u l=0.13u

* ATEST's cascode gate VBG from a chain of its own, a copy of VB's: on VCP, KT's swing
* at each load of route kicked IOUT's cascode gate by 60 mV. At a quarter of the current
* in narrow devices it missed VB by tens of mV and left the ATEST copy 28 mV over VDSsat
XMNT  VBT   NG   VSS VSS sg13_lv_nmos w=2u l=8u
XMBU  YT    PG   VDD VDD sg13_lv_pmos w=20u l=8u ng=2
XMBS  VBT   VBT  YT  VDD sg13_lv_pmos w=1.8u l=4u
* as XMSP and XMPU: VBT left to float low in PD, since the long XMNT leaks with VBT high
XMSQ  vr    PD   VBT VDD sg13_lv_pmos w=0.5u l=1u
XMPT  VBG   PDB  VDD VDD sg13_lv_pmos w=0.5u l=0.5u
XRT   vr    VDD  VBG VSS sg13_lv_nmos w=0.15u l=8u
XCVT  VBG   VDD  cap_cmim w=40u l=40u
XB5N  vr    byd  VBG VSS sg13_lv_nmos w=0.5u l=0.13u
XB5P  vr    byg  VBG VDD sg13_lv_pmos w=0.5u l=0.13u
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
