rc with a start time on its .tran line
va a 0 pwl(0 0 20p 0 100p 1.8)
r1 a y 1k
c1 y 0 20f
.tran 1p 400p 50p
.meas tran t50 when v(y)=0.9 rise=1
.end
