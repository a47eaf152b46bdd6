* dowref_amp: five-transistor error amplifier that drives PG so that V(D1) = V(VB2)
* (design review R1). NMOS input pair: the inputs sit at 0.53 to 0.85 V, which keeps
* the tail saturated at ss, 125 C. D1 goes to the diode side (non-inverting: D1 up
* means M3 supplies more than M1 sinks, so PG must rise). Compensation C_PG: D1 is a
* second high-impedance node (M1 and M3 both long), so a capacitor from PG to VDD
* alone left two integrating nodes and the loop rang at about 300 kHz; C_PG is
* therefore a Miller capacitor across M3, PG to D1, which splits the two poles
* (docs/failures.md). The amplifier's transconductance is kept low (tail about
* 0.4 uA) so that the loop crosses over below the PG pole of the mirror gates.
* PD or FS pull PG to VDD: the loop is dead.
.subckt dowref_amp VDD VSS D1 VB2 PG NB PD PDB FSB
* input pair 4u/1u: weak inversion; its offset only shifts the VSD of M3
XMA na D1  cs VSS sg13_lv_nmos w=4u l=1u
XMB PG VB2 cs VSS sg13_lv_nmos w=4u l=1u
* PMOS load 4u/2u: PG can sit anywhere from VDD-0.9 V to VDD
XLA na na VDD VDD sg13_lv_pmos w=4u l=2u
XLB PG na VDD VDD sg13_lv_pmos w=4u l=2u
* tail 1u/16u on NB (M9's gate, 8u/8u at I): about 0.4 uA, low Gm for the Miller loop
XMT cs NB VSS VSS sg13_lv_nmos w=1u l=16u
* C_PG: MIM capacitor PG to D1, 30x30 um, about 1.4 pF (MIM: no bias needed across
* the 0.1 V between PG and D1, where a MOS capacitor would sit in depletion)
XCC PG D1 cap_cmim w=30u l=30u
* PG pulled to VDD in PD and in FS
XPUP PG PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
XPUF PG FSB VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends dowref_amp
