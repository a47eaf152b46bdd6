* stand-in for dowref: 10 uA whose relative change is a hundredth of AVDD's, 40 dB
.subckt dowref_est AVDD DVDD VSS IOUT ATEST PD_D TSEL_D FS_D
B1 AVDD IOUT I = 10u * (1 + 0.01 * (V(AVDD) / {vdd} - 1))
Xn AVDD VSS pg d1 vb1 vb2 nt nr ve psrr_nodes
Xout AVDD VSS psrr_out
.ends dowref_est
