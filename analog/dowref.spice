* The analog macro, as drawn by layout/dowref.py and compared by LVS: no wiring estimate.
.subckt dowref AVDD DVDD VSS IOUT ATEST PD_D TSEL_D FS_D
.include analog/dowref_cells.spice
.ends dowref

* The same top with the wiring between the cells estimated from the macro's extraction,
* which the decks of signoff/dowref.toml simulate around the six extracted cells.
.subckt dowref_est AVDD DVDD VSS IOUT ATEST PD_D TSEL_D FS_D
.include analog/dowref_cells.spice
.include analog/dowref_wires.spice
.ends dowref_est
