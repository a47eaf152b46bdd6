* Mode bits from DVDD to AVDD. The DVDD sense s is high while DVDD is absent or low,
* and then holds every output in normal mode whatever the shifters hold.

* one bit: DVDD-side inverter, cross-coupled shifter (no static current), NOR with s
.subckt dowref_ctl_bit AVDD DVDD VSS IN S OUT OUTB
XDP  ib   IN   DVDD DVDD sg13_lv_pmos w=0.15u l=0.3u   ; L 0.3u: a third of the leakage
XDN  ib   IN   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u  ; loads one gate: minimum
* input pair at 15x the latch's W/L: a held latch flips by DVDD = 0.6 V at ss -40 C
XN1  a    IN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XN2  q    ib   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XP1  a    q    AVDD AVDD sg13_lv_pmos w=0.15u l=1u     ; weak latch: minimum W, long L
XP2  q    a    AVDD AVDD sg13_lv_pmos w=0.15u l=1u
* NOR of a and s: under 35 ns into 0.5 pF; s acts on these gates directly, since
* thick-oxide PMOS turn on about 0.25 V later on a fast ramp at ss -40 C
XGS  m    S    AVDD AVDD sg13_lv_pmos w=0.6u l=0.3u    ; twice W in series; L 0.3u for leakage
XGA  OUT  a    m    AVDD sg13_lv_pmos w=0.6u l=0.3u
XNS  OUT  S    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XNA  OUT  a    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XOP  OUTB OUT  AVDD AVDD sg13_lv_pmos w=0.3u l=0.3u    ; L 0.3u: a third of the leakage
XON  OUTB OUT  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u   ; as strong as XNA
.ends dowref_ctl_bit

.subckt dowref_ctl AVDD DVDD VSS PD_D TSEL_D FS_D PD PDB TEN TENB FS FSB
* DVDD sense, thick oxide on AVDD, with hysteresis and no static current: rising trip
* 0.71 to 0.93 V, falling 0.36 to 0.64 V (tt 27 C, ss -40 C, ff 125 C, 1.14 to 1.32 V)
XSN  s    DVDD VSS  VSS  sg13_hv_nmos w=0.3u l=8u      ; long: lifts the rising trip
XSP  s    DVDD sp   AVDD sg13_hv_pmos w=2u l=0.4u      ; strong against XSN: sets the rising trip
XSF  sp   en   AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u    ; cut once DVDD is seen
XSK  s    DVDD AVDD AVDD sg13_hv_pmos w=0.3u l=2u      ; keeper, under 0.5 nA at VSG 0.24 V, 125 C
XEP  en   s    AVDD AVDD sg13_hv_pmos w=0.3u l=0.4u    ; drives XSF only: minimum thick oxide
XEN  en   s    VSS  VSS  sg13_hv_nmos w=0.3u l=0.45u   ; thick: 1 pA off at 125 C, a thin one 2 nA
Xpd  AVDD DVDD VSS PD_D   s PD  PDB  dowref_ctl_bit
Xts  AVDD DVDD VSS TSEL_D s TEN TENB dowref_ctl_bit
Xfs  AVDD DVDD VSS FS_D   s FS  FSB  dowref_ctl_bit
.ends dowref_ctl
