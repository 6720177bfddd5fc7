rc with an inductor
va a 0 pwl(0 0 20p 0 100p 1.8)
r1 a b 1k
l1 b y 1n
c1 y 0 20f
.tran 1p 400p
.meas tran t50 when v(y)=0.9 rise=1
.end
