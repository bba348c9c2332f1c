* first bit of each polarity from a true idle level, lsdrv_ssd_2 to lsrx_slc_1, tt corner
* Run from /tmp/firstbit with the kit .spiceinit and cells.spice (made by cdl_to_ngspice.py) beside this deck:
*   cd /tmp/firstbit && PDK=ihp-sg13g2 ngspice -b first_bit_polarity_tt.sp

* corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.20

.include sg13g2_stdcell.spice
.include cells.spice

* wire, 300 ohm/mm and 0.23 pF/mm
.param cwire=1p
.param rwire='cwire/0.23e-12*300'

.subckt bench in
Vdd_in vdd_in 0 'vdd'
Vdd_drv vdd_drv 0 'vdd'
Vdd_rx vdd_rx 0 'vdd'
Vdd_load vdd_load 0 'vdd'

Xin a in vdd_in 0 sg13g2_inv_1
Xdrv a near vdd_drv 0 lsdrv_ssd_2

C1 near 0 'cwire/6'
R1 near w1 'rwire/3'
C2 w1 0 'cwire/3'
R2 w1 w2 'rwire/3'
C3 w2 0 'cwire/3'
R3 w2 far 'rwire/3'
C4 far 0 'cwire/6'

Xrx far x vdd_rx 0 lsrx_slc_1
Xload out x vdd_load 0 sg13g2_inv_1
Cload out 0 20f
.ends

* case (a), A idles high, lone 0 at 10 ns
Vin_a in_a 0 pwl(0 0 10n 0 10.05n 'vdd' 20n 'vdd' 20.05n 0)
Xa in_a bench

* case (b), A idles low, three 1s from 10 ns, lone 0 at 40 ns
Vin_b in_b 0 pwl(0 'vdd' 10n 'vdd' 10.05n 0 40n 0 40.05n 'vdd' 50n 'vdd' 50.05n 0)
Xb in_b bench

* case (a) with a free latch
Xf in_a bench

* receiver trip points, ideal triangle at the input
Vdd_ramp vdd_ramp 0 'vdd'
Vramp ramp 0 pwl(0 0 35n 'vdd' 70n 0)
Xrx_ramp ramp x_ramp vdd_ramp 0 lsrx_slc_1
Xload_ramp out_ramp x_ramp vdd_ramp 0 sg13g2_inv_1
Cload_ramp out_ramp 0 20f

* receiver latch state
* The idle-high operating point is not unique, so the latch is held in the state that matches
* the input while the operating point is solved. A .nodeset is lost once ngspice falls back to gmin stepping.
.ic v(xa.xrx.xb)=0 v(xb.xrx.xb)='vdd'

.control
set num_threads=1
tran 10p 70n 0 10p
let half = 0.5*v(xa.vdd_drv)[0]

* case (a)
meas tran a_far_dc find v(xa.far) at=0
meas tran a_x_dc find v(xa.x) at=0
meas tran a_far_edge find v(xa.far) when v(xa.a)=$&half fall=1
meas tran a_x_edge find v(xa.x) when v(xa.a)=$&half fall=1
meas tran a_delay trig v(xa.a) val=$&half fall=1 targ v(xa.x) val=$&half fall=1
meas tran a_far_min min v(xa.far) from=10n to=22n
meas tran a_x_min min v(xa.x) from=10n to=22n

* case (b)
meas tran b_far_dc find v(xb.far) at=0
meas tran b_x_dc find v(xb.x) at=0
meas tran b_x_max max v(xb.x) from=10n to=40n
meas tran b_far_max max v(xb.far) from=10n to=40n
meas tran b_far_edge find v(xb.far) when v(xb.a)=$&half fall=1
meas tran b_x_edge find v(xb.x) when v(xb.a)=$&half fall=1
meas tran b_delay trig v(xb.a) val=$&half fall=1 targ v(xb.x) val=$&half fall=1
meas tran b_far_min min v(xb.far) from=40n to=52n
meas tran b_x_min min v(xb.x) from=40n to=52n

* free latch
meas tran f_far_dc find v(xf.far) at=0
meas tran f_x_dc find v(xf.x) at=0
meas tran f_xb_dc find v(xf.xrx.xb) at=0
meas tran f_far_edge find v(xf.far) when v(xf.a)=$&half fall=1
meas tran f_x_edge find v(xf.x) when v(xf.a)=$&half fall=1
meas tran f_far_min min v(xf.far) from=10n to=22n
meas tran f_delay trig v(xf.a) val=$&half fall=1 targ v(xf.x) val=$&half fall=1
meas tran f_x_end find v(xf.x) at=69n

* trip points
meas tran r_rise find v(ramp) when v(x_ramp)=$&half rise=1
meas tran r_fall find v(ramp) when v(x_ramp)=$&half fall=1

wrdata first_bit_polarity_tt.txt v(xa.a) v(xa.far) v(xa.x) v(xb.a) v(xb.far) v(xb.x) v(xf.far) v(xf.x) v(ramp) v(x_ramp)
.endc

.end
