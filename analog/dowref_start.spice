* dowref_start: start-up of the self-biased loop. A small PMOS copy on PG (MS)
* against a long NMOS sink (XMLa-d) is the all-MOS divider that sets the threshold:
* with the loop dead, MS gives leakage only and node S sits low; the NOR gives KS high
* and MK pulls PG down. Once MS gives more than the sink can take (a loop current of
* a few uA, eight times the sink's) S charges C_S and, a few us later, the kick lets
* go with the loop above its final current. PD or FS hold KS low (the kick is blocked)
* and turn the sink off; PD or FS also ground VB1, so that every restart begins from
* the same dead state.
.subckt dowref_start VDD VSS PG VB1 PD PDB FS FSB
* sense copy 2.5u/8u: an eighth of a mirror unit, about 1 uA running at the least Iout
* (8.2 uA, ss_hot), over twice the sink's 0.4 uA (iq, tt), so S goes high; S sits
* within 31 mV of AVDD at ss_hot, 1.14 V and 53 mV at ff_hot, 1.32 V (hand runs).
* A quarter unit let the kick go near 2 uA, and the amplifier's small tail then took
* 15 us to slew PG to the final current at ff_hot (docs/failures.md, F9)
XMS  s   PG  VDD VDD sg13_lv_pmos w=2.5u l=8u
* C_S on S, MIM 26x26 um (about 1 pF): the kick lets go a few us after MS first beats the
* sink, so the loop overshoots and the amplifier pulls it down with a large tail,
* instead of creeping up with a small one (a 1 us ramp at ss_hot: 15.7 us without it,
* 9 us with it). No bias, no leakage (a MOS capacitor's gate would leak against MS).
XCS  s   VSS cap_cmim w=26u l=26u
* sink: four 0.15u/15u in series, gates on PDB (W/L = 1/400): a few hundred nA, the
* threshold and the static current after start. Gates on PDB, not VDD: their 9 um2
* of thin oxide leak about 80 nA at ff, 125 C, 1.32 V, which power-down must not pay.
XMLa s   PDB l1  VSS sg13_lv_nmos w=0.15u l=15u
XMLb l1  PDB l2  VSS sg13_lv_nmos w=0.15u l=15u
XMLc l2  PDB l3  VSS sg13_lv_nmos w=0.15u l=15u
XMLd l3  PDB VSS VSS sg13_lv_nmos w=0.15u l=15u
* S held low in power-down (the sink is off then), so no gate input floats.
* Off NMOS here are of minimum length: the kit's NMOS threshold falls with length
* (halo implants), and a 2u/0.5u device leaked 97 nA at ff, 125 C, 1.32 V.
XSPD s   PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* KS = NOR(S, PD, FS). PMOS stack 1u/0.13u: strong enough to lift the kick's gates in
* a few ns; NMOS 0.3u/0.13u, minimum leakage when off
XNP1 ks  s   n1  VDD sg13_lv_pmos w=1u l=0.13u
XNP2 n1  PD  n2  VDD sg13_lv_pmos w=1u l=0.13u
XNP3 n2  FS  VDD VDD sg13_lv_pmos w=1u l=0.13u
XNN1 ks  s   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNN2 ks  PD  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNN3 ks  FS  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* kick: two 1u/0.13u in series, both on KS: about 20 uA at first, which pulls the
* 10 pF of mirror gates on PG down at about 1 V/us; when off (KS at 0, PG at VDD in
* PD and FS) the stack keeps the leakage from PG to about a nA
XMK1 PG  ks  k1  VSS sg13_lv_nmos w=1u l=0.13u
XMK2 k1  ks  VSS VSS sg13_lv_nmos w=1u l=0.13u
* VB1 grounded in PD and FS
XV1P VB1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u
XV1F VB1 FS VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends dowref_start
