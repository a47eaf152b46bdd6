* Cells that every psrr stand-in shares: the kit's buffer as a wire, and the gate nodes
* that the deck probes, each a divider that follows AVDD by a known amount.
.subckt sg13g2_buf_1 X A VDD VSS
R1 X A 1k
.ends sg13g2_buf_1

* PG: a tenth of AVDD across AVDD to PG, -20 dB
.subckt psrr_nodes AVDD VSS pg d1 vb1 vb2 nt nr ve
R1  AVDD pg  1k
R2  pg   VSS 9k
R3  d1   VSS 1k
R4  vb1  VSS 1k
R5  vb2  VSS 1k
R6  nt   VSS 1k
R7  nr   VSS 1k
R8  ve   VSS 1k
.ends psrr_nodes

* PO -40 dB, VCP -60 dB, VBG -80 dB from AVDD; nd half of AVDD to VSS, -6.02 dB; PF
* from PO through one pole to AVDD at 1 us (-56.1 dB at 1 MHz); the bypass opens at topen
.subckt psrr_out AVDD VSS topen=20u
R1  AVDD po   1k
R2  po   VSS  99k
R3  AVDD vcp  1k
R4  vcp  VSS  999k
R5  AVDD vbg  1k
R6  vbg  VSS  9999k
R7  AVDD nd   1k
R8  nd   VSS  1k
R9  po   pf   1meg
C9  pf   AVDD 1p
R10 AVDD p1   1k
R11 AVDD vq   1k
R12 AVDD tm   1k
Vby byd  VSS  pwl(0 1.2 {topen} 1.2 {topen + 0.1u} 0)
.ends psrr_out
