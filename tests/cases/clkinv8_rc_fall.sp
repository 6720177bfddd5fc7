clkinv_8 output fall on a rising ramp at A, committed RC netlist
* The slew is the third and the load the fourth index point of the kit's clkinv_8 tables at tt (53.1329 ps, 26.2825 fF).
* The kit's slews are 20-80 % times, so the full ramp lasts slew / 0.6.
.param vdd=1.8 slew=53.1329p load=26.2825f ramp={slew/0.6}
.include ../../netlists/rc/sky130_fd_sc_hd__clkinv_8.spice
xcell a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__clkinv_8
vpwr vpwr 0 dc {vdd}
vgnd vgnd 0 dc 0
va a 0 pwl(0 0 20p 0 {20p+ramp} {vdd})
cload y 0 {load}
.ic v(y)={vdd}
.tran 1p 400p
.meas tran delay trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran transition trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran t50 when v(y)={vdd/2} fall=1
.end
