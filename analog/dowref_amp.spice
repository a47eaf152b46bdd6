* dowref_amp: five-transistor error amplifier that drives PG so that V(D1) = V(VB2)
* (design review R1). NMOS input pair: the inputs sit at 0.53 to 0.85 V, which keeps
* the tail saturated at ss, 125 C. D1 goes to the diode side (non-inverting: D1 up
* means M3 supplies more than M1 sinks, so PG must rise). The loop's compensation,
* C_PG, is a Miller capacitor across M3 in dowref_core (docs/failures.md): the
* amplifier's transconductance over C_PG sets the crossover, so the tail is small.
* PD or FS pull PG to VDD: the loop is dead.
.subckt dowref_amp VDD VSS D1 VB2 PG NB PD PDB FSB
* input pair 4u/1u: weak inversion; its offset only shifts the VSD of M3
XMA na D1  cs VSS sg13_lv_nmos w=4u l=1u
XMB PG VB2 cs VSS sg13_lv_nmos w=4u l=1u
* PMOS load 4u/2u: PG can sit anywhere from VDD-0.9 V to VDD
XLA na na VDD VDD sg13_lv_pmos w=4u l=2u
XLB PG na VDD VDD sg13_lv_pmos w=4u l=2u
* tail 1u/16u on NB (M9's gate, 12u/24u at I): about an eighth of I, a low Gm for the
* Miller loop (phase margin) that still slews PG at start-up
XMT cs NB VSS VSS sg13_lv_nmos w=1u l=16u
* PG pulled to VDD in PD and in FS
XPUP PG PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUF PG FSB VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends dowref_amp
