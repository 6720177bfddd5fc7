nfet drain held above the voltage box, so the solver fails at the operating point
vd d 0 2.5
vg g 0 0
xn d g 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
va a 0 pwl(0 0 20p 0 100p 1.8)
r1 a y 1k
c1 y 0 20f
.tran 1p 200p
.meas tran t50 when v(y)=0.9 rise=1
.end
