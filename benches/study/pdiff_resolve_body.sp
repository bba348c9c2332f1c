* body of the lsrx_pdiff_1 schematic check; included by pdiff_resolve_tt.sp and pdiff_resolve_ss.sp
.include cells.spice
.param vref=0.3

Vdd vdd 0 'vdd'
Vref ref 0 'vref'
Vclk clk 0 pulse(0 'vdd' 5n 50p 50p 4.95n 10n)

* pattern 0 1 0 1 1 0 0 1 at 0 V and 0.30 V, D moves at k*10 ns and CLK rises 5 ns later
Vd d 0 pwl(0 0 10n 0 10.1n 'vref' 20n 'vref' 20.1n 0 30n 0 30.1n 'vref' 50n 'vref' 50.1n 0 70n 0 70.1n 'vref' 80n 'vref')
Xdut clk d q ref vdd 0 lsrx_pdiff_1
Cq q 0 5f

* trip point: one receiver per DC level of D, each on the same clock
.param step=0.02
Vt1 d1 0 'vref/2 - 2*step'
Vt2 d2 0 'vref/2 - step'
Vt3 d3 0 'vref/2'
Vt4 d4 0 'vref/2 + step'
Vt5 d5 0 'vref/2 + 2*step'
Xt1 clk d1 q1 ref vdd 0 lsrx_pdiff_1
Xt2 clk d2 q2 ref vdd 0 lsrx_pdiff_1
Xt3 clk d3 q3 ref vdd 0 lsrx_pdiff_1
Xt4 clk d4 q4 ref vdd 0 lsrx_pdiff_1
Xt5 clk d5 q5 ref vdd 0 lsrx_pdiff_1

.tran 5p 80n
.meas tran clk_to_q_rise trig v(clk) val='vdd/2' rise=2 targ v(q) val='vdd/2' rise=1
.meas tran clk_to_q_fall trig v(clk) val='vdd/2' rise=3 targ v(q) val='vdd/2' fall=1
.meas tran bit0 find v(q) at=9.5n
.meas tran bit1 find v(q) at=19.5n
.meas tran bit2 find v(q) at=29.5n
.meas tran bit3 find v(q) at=39.5n
.meas tran bit4 find v(q) at=49.5n
.meas tran bit5 find v(q) at=59.5n
.meas tran bit6 find v(q) at=69.5n
.meas tran bit7 find v(q) at=79.5n
.meas tran trip_m2 find v(q1) at=79.5n
.meas tran trip_m1 find v(q2) at=79.5n
.meas tran trip_0 find v(q3) at=79.5n
.meas tran trip_p1 find v(q4) at=79.5n
.meas tran trip_p2 find v(q5) at=79.5n
.end
