* stand-in for dowref: the 40 dB source with a bypass that never opens: the deck must print
* no rej_1meg_db
.subckt dowref_est AVDD DVDD VSS IOUT ATEST PD_D TSEL_D FS_D
B1 AVDD IOUT I = 10u * (1 + 0.01 * (V(AVDD) / {vdd} - 1))
Xn AVDD VSS pg d1 vb1 vb2 nt nr ve psrr_nodes
Xout AVDD VSS psrr_out topen=1
.ends dowref_est
