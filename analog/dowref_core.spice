* Falconi, D'Amico, Scotti, Trifiletti, "Low Voltage CMOS Current and Voltage References
* without Resistors", section III: Q1 and Q2 (8 x Q1) at equal currents give
* V(VB1) - V(VB2) = VT*ln 8; M1 (W) and M2 (2W) share NT, so their overdrives differ by it.
* Matched units are separate instances: copies made with m share one mismatch draw.

* one array cell: the kit draws each instance's area alone (10 % sigma whatever Nx),
* so mismatch falls only with the count; sixteen a cell give 0.69 mV of dVBE sigma
.subckt dowref_npn16 C E VSS
XQ00 C C E VSS npn13G2 Nx=1
XQ01 C C E VSS npn13G2 Nx=1
XQ02 C C E VSS npn13G2 Nx=1
XQ03 C C E VSS npn13G2 Nx=1
XQ04 C C E VSS npn13G2 Nx=1
XQ05 C C E VSS npn13G2 Nx=1
XQ06 C C E VSS npn13G2 Nx=1
XQ07 C C E VSS npn13G2 Nx=1
XQ08 C C E VSS npn13G2 Nx=1
XQ09 C C E VSS npn13G2 Nx=1
XQ10 C C E VSS npn13G2 Nx=1
XQ11 C C E VSS npn13G2 Nx=1
XQ12 C C E VSS npn13G2 Nx=1
XQ13 C C E VSS npn13G2 Nx=1
XQ14 C C E VSS npn13G2 Nx=1
XQ15 C C E VSS npn13G2 Nx=1
.ends dowref_npn16

.subckt dowref_core VDD VSS PG D1 VB1 VB2 NT NR VE
* 3x3 array cells: Q1 the middle cell, Q2 the eight around it
XQ1  VB1 VE VSS dowref_npn16
XQ2a VB2 VE VSS dowref_npn16
XQ2b VB2 VE VSS dowref_npn16
XQ2c VB2 VE VSS dowref_npn16
XQ2d VB2 VE VSS dowref_npn16
XQ2e VB2 VE VSS dowref_npn16
XQ2f VB2 VE VSS dowref_npn16
XQ2g VB2 VE VSS dowref_npn16
XQ2h VB2 VE VSS dowref_npn16

* pair unit 18u/16u ng=2, one finger width for all (doc/failures.md, F1);
* 288 um2 a unit keeps the pair offset near 0.2 mV
XM1a D1  VB1 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM1b D1  VB1 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2a VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2b VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2c VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2
XM2d VB2 VB2 NT VSS sg13_lv_nmos w=18u l=16u ng=2

* mirror unit 20u/8u ng=2: L=8u for output conductance (line_reg; M7's VSD is not
* M4's), 10 um fingers since the kit's PMOS model bends above about 15 um a finger
XM3  D1  PG VDD VDD sg13_lv_pmos w=20u l=8u ng=2
XM4  VB2 PG VDD VDD sg13_lv_pmos w=20u l=8u ng=2
XM6  VB2 PG VDD VDD sg13_lv_pmos w=20u l=8u ng=2
XM5  VB1 PG VDD VDD sg13_lv_pmos w=20u l=8u ng=2
XM7  NR  PG VDD VDD sg13_lv_pmos w=20u l=8u ng=2

* Miller capacitor across M3: splits the poles of PG and D1 (doc/failures.md, F2)
XCC PG D1 cap_cmim w=36u l=36u
.ends dowref_core
