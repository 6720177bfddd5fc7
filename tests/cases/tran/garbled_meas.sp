rc with a garbled measurement
va a 0 pwl(0 0 20p 0 100p 1.8)
r1 a y 1k
c1 y 0 20f
.tran 1p 400p
.meas tran delay trigger v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1
.end
