clkinv_8 output fall on a rising ramp at A
.param vdd=1.8 slew=50p load=20f
.include ../fixtures/sky130_fd_sc_hd__clkinv_8.spice
xcell a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__clkinv_8
vpwr vpwr 0 dc {vdd}
vgnd vgnd 0 dc 0
va a 0 pwl(0 0 20p 0 {20p+slew} {vdd})
cload y 0 {load}
.tran 1p 400p
.meas tran delay trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran t80 when v(y)={0.8*vdd} fall=1
.meas tran t20 when v(y)={0.2*vdd} fall=1
.end
