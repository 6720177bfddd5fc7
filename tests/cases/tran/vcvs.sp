rc with a voltage-controlled voltage source
va a 0 pwl(0 0 20p 0 100p 1.8)
r1 a b 1k
c1 b 0 20f
e1 y 0 b 0 1
.tran 1p 400p
.meas tran t50 when v(y)=0.9 rise=1
.end
