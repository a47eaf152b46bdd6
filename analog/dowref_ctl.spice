* dowref_ctl: test-mode control inputs from the DVDD domain, shifted to AVDD.
*
* Three channels (PD, TSEL -> TEN, FS), each:
*   DVDD-side inverter: the input's complement, on the DVDD side
*   cross-coupled shifter: NMOS input pair, weak PMOS latch; no static current;
*     q = input, a = its complement, both at AVDD level
*   NOR2 of a and the sense node s drives the true output, an inverter the
*     complement: OUT = NOR(a, s), OUTB = NOT OUT
* and one DVDD sense: a thick-oxide inverter on AVDD with
* input DVDD. Its output s is high while DVDD is absent or low, and then
* holds every channel in normal mode (PD = TEN = FS = 0, PDB = TENB = FSB =
* AVDD) whatever its shifter holds; the shifters themselves are not touched.
* s acts on the output gates directly, with no thin-oxide stage between: on
* a fast AVDD ramp at ss -40 C the thick-oxide PMOS turn on ~0.25 V later
* than thin-oxide ones, and any thin-oxide buffer after s would come up in
* the wrong state first.
*
* The sense has hysteresis and no static current. The strong pull-up MS_PS
* sits in series with MS_PF, which EN (= not s) turns off once DVDD is seen
* valid; after that only the long, narrow keeper MS_PK (Vsg = AVDD - DVDD,
* at most 0.24 V) leaks, under 0.5 nA at ff 125 C. Trip points on a 10 us
* DVDD ramp, over tt 27 C, ss -40 C, ff 125 C and AVDD 1.14 to 1.32 V:
* rising 0.71 to 0.93 V, falling 0.36 to 0.65 V. The shifters let go of a
* held 1 by DVDD = 0.55 V, at least 0.2 V before the rising trip.
*
* Ports: AVDD 1.14..1.32 V; DVDD 0 or 1.08..1.32 V, either side of AVDD,
* absent or late (DVDD before AVDD is not yet benched); PD_D, TSEL_D, FS_D
* are DVDD-level; outputs are AVDD-level and
* drive MOS gates only (up to 0.5 pF each). Static current is leakage only.
* Bench: benches/blk_ctl.sp.

.subckt dowref_ctl AVDD DVDD VSS PD_D TSEL_D FS_D PD PDB TEN TENB FS FSB

* ---- DVDD sense (thick oxide, AVDD supplied) ----
XMS_N    s      DVDD   VSS   VSS   sg13_hv_nmos w=0.3u l=8u      ; weak pull-down: long L lifts the rising trip to ~0.75 V at AVDD 1.2 V
XMS_PS   s      DVDD   sp    AVDD  sg13_hv_pmos w=2u l=0.4u      ; strong pull-up against MS_N while EN is low; sets the rising trip
XMS_PF   sp     en     AVDD  AVDD  sg13_hv_pmos w=0.3u l=0.4u    ; cuts MS_PS off once DVDD is valid (hysteresis); thick oxide: no leakage when off
XMS_PK   s      DVDD   AVDD  AVDD  sg13_hv_pmos w=0.3u l=2u      ; keeper: minimum W, long L, < 0.5 nA at Vsg 0.24 V, 125 C; pulls s up as DVDD falls
XMS_EP   en     s      AVDD  AVDD  sg13_hv_pmos w=0.3u l=0.4u    ; EN inverter (drives MS_PF only): minimum thick-oxide device
XMS_EN   en     s      VSS   VSS   sg13_hv_nmos w=0.3u l=0.45u   ; EN inverter: thick oxide, ~1 pA off at 125 C where a thin one leaks ~2 nA

* ---- channel PD ----
XMPD_DP  pd_ib  PD_D   DVDD  DVDD  sg13_lv_pmos w=0.15u l=0.3u   ; DVDD-side complement; loads one shifter gate only: minimum W, L 0.3u for low leakage
XMPD_DN  pd_ib  PD_D   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u  ; DVDD-side complement: minimum
XMPD_N1  pd_a   PD_D   VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; input pair: W/L 15x the latch PMOS, so a held latch flips by DVDD = 0.6 V at ss -40 C
XMPD_N2  pd_q   pd_ib  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; input pair, matched to N1
XMPD_P1  pd_a   pd_q   AVDD  AVDD  sg13_lv_pmos w=0.15u l=1u     ; latch: weak (minimum W, long L) so the input pair always wins
XMPD_P2  pd_q   pd_a   AVDD  AVDD  sg13_lv_pmos w=0.15u l=1u     ; latch, matched to P1
XMPD_GS  pd_m   s      AVDD  AVDD  sg13_lv_pmos w=0.6u l=0.3u    ; NOR2 stack, s side: off while DVDD is absent; 2x W as it is in series, L 0.3u for 3x less leakage
XMPD_GA  PD     pd_a   pd_m  AVDD  sg13_lv_pmos w=0.6u l=0.3u    ; NOR2 stack, data side: input to PD rising < 35 ns into 0.5 pF
XMPD_NS  PD     s      VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; NOR2 force: holds PD at 0 while s is high, and on the AVDD ramp, where s rises with AVDD
XMPD_NA  PD     pd_a   VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; NOR2 data side: input to PD falling < 35 ns into 0.5 pF
XMPD_OP  PDB    PD     AVDD  AVDD  sg13_lv_pmos w=0.3u l=0.3u    ; PDB inverter: W/L matches the NOR2 stack; L 0.3u for 3x less leakage than 0.13u
XMPD_ON  PDB    PD     VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; PDB inverter: same strength as NOR2 NA

* ---- channel TSEL -> TEN ----
XMTS_DP  ts_ib  TSEL_D DVDD  DVDD  sg13_lv_pmos w=0.15u l=0.3u   ; as PD channel
XMTS_DN  ts_ib  TSEL_D VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u  ; as PD channel
XMTS_N1  ts_a   TSEL_D VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; as PD channel
XMTS_N2  ts_q   ts_ib  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; as PD channel
XMTS_P1  ts_a   ts_q   AVDD  AVDD  sg13_lv_pmos w=0.15u l=1u     ; as PD channel
XMTS_P2  ts_q   ts_a   AVDD  AVDD  sg13_lv_pmos w=0.15u l=1u     ; as PD channel
XMTS_GS  ts_m   s      AVDD  AVDD  sg13_lv_pmos w=0.6u l=0.3u    ; as PD channel
XMTS_GA  TEN    ts_a   ts_m  AVDD  sg13_lv_pmos w=0.6u l=0.3u    ; as PD channel
XMTS_NS  TEN    s      VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; as PD channel
XMTS_NA  TEN    ts_a   VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; as PD channel
XMTS_OP  TENB   TEN    AVDD  AVDD  sg13_lv_pmos w=0.3u l=0.3u    ; as PD channel
XMTS_ON  TENB   TEN    VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; as PD channel

* ---- channel FS ----
XMFS_DP  fs_ib  FS_D   DVDD  DVDD  sg13_lv_pmos w=0.15u l=0.3u   ; as PD channel
XMFS_DN  fs_ib  FS_D   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u  ; as PD channel
XMFS_N1  fs_a   FS_D   VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; as PD channel
XMFS_N2  fs_q   fs_ib  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; as PD channel
XMFS_P1  fs_a   fs_q   AVDD  AVDD  sg13_lv_pmos w=0.15u l=1u     ; as PD channel
XMFS_P2  fs_q   fs_a   AVDD  AVDD  sg13_lv_pmos w=0.15u l=1u     ; as PD channel
XMFS_GS  fs_m   s      AVDD  AVDD  sg13_lv_pmos w=0.6u l=0.3u    ; as PD channel
XMFS_GA  FS     fs_a   fs_m  AVDD  sg13_lv_pmos w=0.6u l=0.3u    ; as PD channel
XMFS_NS  FS     s      VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; as PD channel
XMFS_NA  FS     fs_a   VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; as PD channel
XMFS_OP  FSB    FS     AVDD  AVDD  sg13_lv_pmos w=0.3u l=0.3u    ; as PD channel
XMFS_ON  FSB    FS     VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u   ; as PD channel

.ends dowref_ctl
