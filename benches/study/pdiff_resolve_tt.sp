* lsrx_pdiff_1 schematic check, tt corner
* Run beside the kit .spiceinit and cells.spice (made by cdl_to_ngspice.py): PDK=ihp-sg13g2 ngspice -b pdiff_resolve_tt.sp
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include pdiff_resolve_body.sp
