* Written by analog/wires.py from signoff's extraction of the macro (layout/dowref.py)
* less the six cells' own; do not edit. Wiring capacitance on the nets between the cells,
* included inside dowref_est and by the decks that wire the cells by hand.
Cw_pd    pd    VSS  51.7f
Cw_pdb   pdb   VSS  71.5f
Cw_ten   ten   VSS  35.2f
Cw_tenb  tenb  VSS  40.7f
Cw_fs    fs    VSS  62.3f
Cw_fsb   fsb   VSS  53.7f
Cw_pg    pg    VSS  34.4f
Cw_d1    d1    VSS  10.8f
Cw_vb1   vb1   VSS  19.7f
Cw_vb2   vb2   VSS  24.0f
Cw_nt    nt    VSS  14.9f
Cw_nr    nr    VSS  10.1f
Cw_ve    ve    VSS  11.8f
Cw_ks    ks    VSS  32.7f
