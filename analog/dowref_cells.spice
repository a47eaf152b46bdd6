* The six leaf cells and the nets between them: the body of both tops in analog/dowref.spice
Xctl   AVDD DVDD VSS PD_D TSEL_D FS_D pd pdb ten tenb fs fsb dowref_ctl
Xcore  AVDD VSS pg d1 vb1 vb2 nt nr ve dowref_core
Xbias  AVDD VSS vb2 nt nr ve pd pdb fs fsb dowref_bias
Xamp   AVDD VSS d1 vb2 pg pdb fsb dowref_amp
Xstart AVDD VSS pg vb1 pd pdb fs fsb ks dowref_start
Xout   AVDD VSS pg IOUT ATEST ten tenb pd pdb fs fsb ks dowref_out
