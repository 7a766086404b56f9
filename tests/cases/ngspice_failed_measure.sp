* rc step whose crossing never comes
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p 5n
.meas tran vb find v(b) at=3n
.meas tran tcross when v(b)=5
.end
