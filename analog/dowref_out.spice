* dowref_out: cascoded output copies of the dowref mirror unit.
*
* IOUT  : a copy of one mirror unit on PG behind a PMOS cascode; on unless powered down.
* ATEST : a second, identical copy and cascode; its cascode gate VCPT is VCP when TEN=1
*         and VDD when TEN=0 (then only leakage flows).
* VCP   : the cascode gate, set by a replica stack that is fed from PG (there is no other
*         bias input). XMBF (a quarter of the unit, 2.5u/8u, 1.25 uA) feeds a 1:1 NMOS mirror that
*         sinks 1.25 uA from VB. That current is pulled through XMBT (half a unit, 5u/8u,
*         on PG, that could carry 2.5 uA, so it sits in triode at half its saturated
*         current) and XMBR (a diode of the cascode's type, at about 20x its current
*         density). So VDD - VB = VSD(XMBT) + VSG(XMBR), and each copy sits at
*         VSD(XMBT) + [VSG(XMBR) - VSG(cascode)]. Both terms follow the unit's own
*         inversion level and temperature, which holds the copies just above the kit's
*         VDSsat at all four corners at 1.14 V (the tcopy bench prints the margins).
*         The two bias legs draw 2.6 uA in all.
* PD=1/PDB=0: the core pulls PG to VDD, so XMBF and XMBT are off. XMSP cuts VB off from
*         the cascode gates, and XMPU lifts VCP (and with it VCPT, through the switch or
*         XMTU) to VDD. No NMOS has VDD across it, which matters because an off NMOS
*         leaks about 80 nA per unit W/L at ff, 125 C.
* TEN/TENB, PD/PDB: AVDD-level complementary logic.

.subckt dowref_out VDD VSS PG IOUT ATEST TEN TENB PD PDB

* ---- IOUT path ----
XMCO  XO    PG   VDD VDD sg13_lv_pmos w=20u l=8u ng=2    ; copy: the core's mirror unit (same W, L, ng), so it carries the unit current
XMKO  IOUT  VCP  XO  VDD sg13_lv_pmos w=40u l=0.5u ng=4  ; cascode: W/L=80, weak inversion, VDSsat 0.10-0.15 V, so IOUT can reach 0.7 V at 1.14 V; half the PD junction leakage of 80u/1u at the same VDSsat

* ---- ATEST path (identical to IOUT path) ----
XMCT  XT    PG   VDD VDD sg13_lv_pmos w=20u l=8u ng=2    ; test copy: same as XMCO, its own instance and so its own mismatch draw
XMKT  ATEST VCPT XT  VDD sg13_lv_pmos w=40u l=0.5u ng=4  ; test cascode: same as XMKO, so both copies sit at the same VSD

* ---- cascode bias: VB = VDD - VSD(XMBT) - VSG(XMBR) ----
XMBF  NG    PG   VDD VDD sg13_lv_pmos w=2.5u l=8u ng=1   ; feed: half of XMBT, 1.25 uA; follows the core current
XMNB  NG    NG   VSS VSS sg13_lv_nmos w=2u l=8u ng=1     ; mirror diode: long L and 16 um2 for about 2% sigma at 1.25 uA
XMNS  VB    NG   VSS VSS sg13_lv_nmos w=2u l=8u ng=1     ; mirror sink, 1:1 with XMNB; VDSsat 0.08-0.14 V, well below VB (0.45 V min)
XMBT  YB    PG   VDD VDD sg13_lv_pmos w=5u l=8u ng=1     ; copy replica: unit L and twice XMBF, so 1.25 uA holds it in triode at half its saturated current, VSD near the copy's VDSsat
XMBR  VB    VB   YB  VDD sg13_lv_pmos w=0.7u l=2u ng=1   ; cascode replica diode: W sets the copies' margin (+0.05u is -5 mV); 1.4 um2 for 2 mV sigma

* ---- power-down ----
XMSP  VCP   PD   VB  VDD sg13_lv_pmos w=0.5u l=1u ng=1   ; passes VB to the cascode gates (no DC current; IOUT within 1% 1 us after PD falls at ss -40 C); W/L=0.5 for 0.5 nA PD leakage
XMPU  VCP   PDB  VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ; PD pull-up of the cascode gates; small gate for low gate leakage while on

* ---- test-copy switch: VCPT = VCP when TEN=1, VDD when TEN=0 ----
XMTN  VCPT  TEN  VCP VSS sg13_lv_nmos w=1u l=0.5u ng=1   ; switch NMOS: a static gate node, no current, so small; carries the low VCP at ss, -40 C
XMTP  VCPT  TENB VCP VDD sg13_lv_pmos w=1u l=0.5u ng=1   ; switch PMOS: carries VCP up to 0.75 V at ff, 1.32 V
XMTU  VCPT  TEN  VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ; turns the test cascode off when TEN=0; small gate for low gate leakage

.ends dowref_out
