clkinv_8 output rise on a falling ramp at A, committed C netlist
* The slew is the third and the load the fourth index point of the kit's clkinv_8 tables at tt (53.1329 ps, 26.2825 fF).
* The kit's slews are 20-80 % times, so the full ramp lasts slew / 0.6.
.param vdd=1.8 slew=53.1329p load=26.2825f ramp={slew/0.6}
.include ../../netlists/c/sky130_fd_sc_hd__clkinv_8.spice
xcell a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__clkinv_8
vpwr vpwr 0 dc {vdd}
vgnd vgnd 0 dc 0
va a 0 pwl(0 {vdd} 20p {vdd} {20p+ramp} 0)
cload y 0 {load}
.ic v(y)=0
.tran 1p 400p
.meas tran delay trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran transition trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1
.meas tran t50 when v(y)={vdd/2} rise=1
.end
