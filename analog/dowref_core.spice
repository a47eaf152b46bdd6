* dowref_core: the resistor-free reference core (Falconi et al., "Low Voltage CMOS
* Current and Voltage References without Resistors", section III, figures 2 and 3).
* Q1 and Q2 (eight times Q1) carry equal currents, so V(VB1) - V(VB2) = VT*ln 8.
* M1 (W, gate VB1) and M2 (2W, diode on VB2) share the tail node NT, so
* VGS1 - VGS2 = VT*ln 8 sets the current. The PMOS mirror on PG feeds M1's drain D1
* (M3), 2I into VB2 (M4 and M6: Q2 and M2 take I each), Q1 (M5) and the tail
* reference branch NR (M7). The error amplifier (dowref_amp) holds V(D1) = V(VB2),
* so M3 sits at the VSD of M4 and M6. C_PG across M3 compensates the loop.
* Every matched unit is its own instance: copies made with m share one mismatch draw.
.subckt dowref_core VDD VSS PG D1 VB1 VB2 NT NR VE
* --- npn13G2 array, diode-connected, emitters on VE (the power-down switch in
* dowref_bias): a 3x3 array of cells, Q1 the middle cell and Q2 the eight around it,
* each cell sixteen npn13G2 (Nx=1) in parallel. The kit draws each instance's emitter
* area with a 10 % sigma whatever its Nx, so only the count of instances lowers the
* VBE mismatch: sixteen a cell give 0.69 mV of dVBE sigma (one a cell gave 2.75 mV,
* 10 % of Iout; docs/attempts/mismatch_sigma.md). The low current density (0.6 uA an
* instance) also lowers VB1 by about 70 mV, headroom at ss, -40 C, 1.14 V.
* selft=0: 0.4 uW an instance heats it by millikelvins, and the kit's self-heating
* node stalled the transient at zero bias (docs/failures.md).
* cell Q1 (middle)
XQ1_00  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_01  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_02  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_03  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_04  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_05  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_06  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_07  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_08  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_09  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_10  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_11  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_12  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_13  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_14  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
XQ1_15  VB1 VB1 VE VSS npn13G2 Nx=1 selft=0
* cell Q2a
XQ2a_00 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_01 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_02 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_03 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_04 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_05 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_06 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_07 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_08 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_09 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_10 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_11 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_12 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_13 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_14 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2a_15 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
* cell Q2b
XQ2b_00 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_01 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_02 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_03 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_04 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_05 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_06 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_07 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_08 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_09 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_10 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_11 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_12 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_13 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_14 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2b_15 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
* cell Q2c
XQ2c_00 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_01 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_02 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_03 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_04 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_05 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_06 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_07 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_08 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_09 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_10 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_11 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_12 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_13 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_14 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2c_15 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
* cell Q2d
XQ2d_00 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_01 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_02 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_03 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_04 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_05 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_06 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_07 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_08 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_09 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_10 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_11 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_12 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_13 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_14 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2d_15 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
* cell Q2e
XQ2e_00 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_01 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_02 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_03 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_04 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_05 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_06 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_07 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_08 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_09 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_10 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_11 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_12 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_13 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_14 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2e_15 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
* cell Q2f
XQ2f_00 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_01 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_02 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_03 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_04 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_05 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_06 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_07 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_08 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_09 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_10 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_11 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_12 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_13 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_14 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2f_15 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
* cell Q2g
XQ2g_00 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_01 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_02 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_03 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_04 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_05 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_06 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_07 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_08 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_09 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_10 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_11 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_12 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_13 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_14 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2g_15 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
* cell Q2h
XQ2h_00 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_01 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_02 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_03 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_04 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_05 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_06 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_07 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_08 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_09 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_10 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_11 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_12 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_13 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_14 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
XQ2h_15 VB2 VB2 VE VSS npn13G2 Nx=1 selft=0
* --- NMOS pair, unit 18u/16u (ng=2): M1 two units, M2 four, all of one width, since
* the kit's model shifts VTH and beta with finger width, so a 2W device against a W
* device is a systematic offset (docs/failures.md). Unit W/L = 1.12 puts the crossing
* near 10 uA at 27 C. Long L and 288 um2 a unit keep the pair offset to 0.2 mV.
XM1a D1  VB1 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM1b D1  VB1 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2a VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2b VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2c VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2d VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
* --- PMOS mirror, unit 20u/8u ng=2 at I: VSG about 0.66 V at 27 C, VSD(sat) about
* 0.2 V, under the 0.39 V that M5 has at ss, -40 C, 1.14 V; L=8u for the output
* conductance (line_reg); 160 um2 a unit keeps the gate load on PG near 10 pF, which
* the amplifier's small tail has to slew at start-up.
XM3  D1  PG VDD VDD sg13_lv_pmos w=20u l=8u ng=2
XM4  VB2 PG VDD VDD sg13_lv_pmos w=20u l=8u ng=2
XM6  VB2 PG VDD VDD sg13_lv_pmos w=20u l=8u ng=2
XM5  VB1 PG VDD VDD sg13_lv_pmos w=20u l=8u ng=2
XM7  NR  PG VDD VDD sg13_lv_pmos w=20u l=8u ng=2
* --- C_PG, the loop's compensation: a Miller capacitor across M3, PG to D1 (MIM,
* 36x36 um, about 2 pF; it needs no bias, where a MOS capacitor would sit in depletion
* at the 0.1 V between PG and D1). It splits the poles of PG and D1 (docs/failures.md).
XCC PG D1 cap_cmim w=36u l=36u
.ends dowref_core
