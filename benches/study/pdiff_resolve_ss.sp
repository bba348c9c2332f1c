* lsrx_pdiff_1 schematic check, ss corner
* Run beside the kit .spiceinit and cells.spice (made by cdl_to_ngspice.py): PDK=ihp-sg13g2 ngspice -b pdiff_resolve_ss.sp
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.include pdiff_resolve_body.sp
