* sg13g2_buf_4 on the 1.0 pF wire, its input starting high: the bench's copy l swapped
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include cells.spice

vsrc in 0 pwl(0 0 4.95n 0 5.05n 1.2 9.95n 1.2 10.05n 0 14.95n 0 15.05n 1.2 19.95n 1.2 20.05n 0
+ 24.95n 0 25.05n 1.2 29.95n 1.2 30.05n 0 34.95n 0 35.05n 1.2 39.95n 1.2 40.05n 0)
vvin vin 0 1.2
xin a in vin 0 sg13g2_inv_1
vdrv drv 0 1.2
xbuf y a drv 0 sg13g2_buf_4
c0 y 0 166.667f
r1 y w1 434.783
c1 w1 0 333.333f
r2 w1 w2 434.783
c2 w2 0 333.333f
r3 w2 far 434.783
c3 far 0 166.667f
vvout vout 0 1.2
xout out far vout 0 sg13g2_inv_1
cload out 0 20f

* the source rises when the driver's input falls, and out follows the source
.control
set num_threads=1
tran 20p 45n 0 20p
meas tran a_fall trig v(in) val=0.6 rise=4 targ v(out) val=0.6 rise=4
meas tran a_rise trig v(in) val=0.6 fall=4 targ v(out) val=0.6 fall=4
* the first edge leaves the DC point with the driver's input high, as the bench's copy h does
meas tran first_fall trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
* far-end levels at the ends of the last four bits
meas tran high_1 find v(far) at=25n
meas tran low_1 find v(far) at=30n
meas tran high_2 find v(far) at=35n
meas tran low_2 find v(far) at=40n
.endc
.end
