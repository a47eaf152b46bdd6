* stand-in for dowref: 10 uA whose relative change is a thousandth of AVDD's, 60 dB,
* under a drift of 200 nA with a 30 us time constant (0.13 % over 10 us before the ripple,
* 9.8 nA across the window, 59 times the ripple's peak to peak; none at the operating point)
.subckt dowref_est AVDD DVDD VSS IOUT ATEST PD_D TSEL_D FS_D
B1 AVDD IOUT I = 10u * (1 + 0.001 * (V(AVDD) / {vdd} - 1)) + 200n * u(time - 1p) * exp(-time / 30u)
Xn AVDD VSS pg d1 vb1 vb2 nt nr ve psrr_nodes
Xout AVDD VSS psrr_out
.ends dowref_est
