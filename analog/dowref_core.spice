* dowref_core: the resistor-free reference core (Falconi et al., "Low Voltage CMOS
* Current and Voltage References without Resistors", section III, figures 2 and 3).
* Q1 (1 unit) and Q2 (8 units) carry equal currents, so V(VB1) - V(VB2) = VT*ln 8.
* M1 (W, gate VB1) and M2 (2W, diode on VB2) share the tail node NT, so
* VGS1 - VGS2 = VT*ln 8 sets the current. The PMOS mirror on PG feeds M1's drain D1
* (M3), 2I into VB2 (M4 and M6: Q2 and M2 take I each), Q1 (M5) and the tail
* reference branch NR (M7). The error amplifier (dowref_amp) holds V(D1) = V(VB2),
* so M3 sits at the VSD of M4 and M6.
* Every matched unit is its own instance: copies made with m share one mismatch draw.
.subckt dowref_core VDD VSS PG D1 VB1 VB2 NT NR VE
* --- npn13G2 array, diode-connected, emitters on VE (the power-down switch in
* dowref_bias). Nx=2 per unit: the larger emitter lowers the VBE mismatch and VB1
* (headroom at ss, -40 C, 1.14 V) against Nx=1; all nine units equal, ratio 1:8.
XQ1  VB1 VB1 VE VSS npn13G2 Nx=2
XQ2a VB2 VB2 VE VSS npn13G2 Nx=2
XQ2b VB2 VB2 VE VSS npn13G2 Nx=2
XQ2c VB2 VB2 VE VSS npn13G2 Nx=2
XQ2d VB2 VB2 VE VSS npn13G2 Nx=2
XQ2e VB2 VB2 VE VSS npn13G2 Nx=2
XQ2f VB2 VB2 VE VSS npn13G2 Nx=2
XQ2g VB2 VB2 VE VSS npn13G2 Nx=2
XQ2h VB2 VB2 VE VSS npn13G2 Nx=2
* --- NMOS pair, unit 18u/16u (ng=2): M1 two units, M2 four, all of one width, since
* the kit's model shifts VTH and beta with finger width, so a 2W device against a W
* device is a systematic offset. Unit W/L = 1.12 puts the crossing at about 10 uA,
* 27 C (measured: 9.2, 10.3, 10.3 uA at -40, 27, 125 C with ideal mirrors). Long L
* and 288 um2 a unit keep the pair offset low (gain about 3.7 %/mV).
XM1a D1  VB1 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM1b D1  VB1 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2a VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2b VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2c VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2d VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
* --- PMOS mirror, unit 40u/8u ng=4 at I: VSG about 0.64 V at 27 C; L=8u keeps the
* output conductance to about 0.4 %/0.1 V, so the VSD difference to the cascoded
* copies costs under 0.5 % over 1.14 to 1.32 V; VSD(sat) under 0.2 V for headroom.
XM3  D1  PG VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XM4  VB2 PG VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XM6  VB2 PG VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XM5  VB1 PG VDD VDD sg13_lv_pmos w=40u l=8u ng=4
XM7  NR  PG VDD VDD sg13_lv_pmos w=40u l=8u ng=4
.ends dowref_core
