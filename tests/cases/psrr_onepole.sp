* stand-in for dowref: 10 uA with a supply term through one pole, a high pass at
* 300 kHz (R 1k, C 530.5 pF) over a flat 30 dB: 30 + 10 log10(1 + (300k / f)^2) dB
.subckt dowref_est AVDD DVDD VSS IOUT ATEST PD_D TSEL_D FS_D
C1 AVDD hp 530.516p
R1 hp VSS 1k
B1 AVDD IOUT I = 10u * (1 + 0.0316227766 * V(hp) / {vdd})
Xn AVDD VSS pg d1 vb1 vb2 nt nr ve psrr_nodes
Xout AVDD VSS psrr_out
.ends dowref_est
