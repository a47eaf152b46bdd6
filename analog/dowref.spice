* dowref: analog top of the resistor-free 10 uA bias-current reference. It wires the
* leaf cells; decks include it, and the leaf cells come from their own files.
* Ports: AVDD analog rail 1.14 to 1.32 V; DVDD digital rail (0, or 1.08 to 1.32 V);
* VSS; IOUT sourced bias current (compliance 0.4 to 0.7 V); ATEST test copy (on in
* route and forced-start modes); PD_D, TSEL_D, FS_D the test controller's outputs on
* DVDD.
.subckt dowref AVDD DVDD VSS IOUT ATEST PD_D TSEL_D FS_D
Xctl   AVDD DVDD VSS PD_D TSEL_D FS_D pd pdb ten tenb fs fsb dowref_ctl
Xcore  AVDD VSS pg d1 vb1 vb2 nt nr ve dowref_core
Xbias  AVDD VSS vb2 nt nr ve pd pdb fs fsb dowref_bias
Xamp   AVDD VSS d1 vb2 pg pdb fsb dowref_amp
Xstart AVDD VSS pg vb1 pd pdb fs fsb dowref_start
Xout   AVDD VSS pg IOUT ATEST ten tenb pd pdb dowref_out
.ends dowref
