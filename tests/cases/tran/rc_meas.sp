rc ladder on a ramp, with measurements that succeed and fail
va a 0 pwl(0 0 20p 0 100p 1.8)
r1 a b 1k
c1 b 0 20f
r2 b y 2k
c2 y 0 10f
.tran 1p 400p
.meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 rise=1
.meas tran t80 when v(y)=1.44 rise=1
.meas tran never when v(y)=2.5 rise=1
.meas tran notarg trig v(a) val=0.9 rise=1
+ targ v(y) val=0.9 fall=1
.end
