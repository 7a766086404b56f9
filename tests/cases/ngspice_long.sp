* a transient far longer than any time-out in the tests
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.tran 1p 100u 0 1p
.meas tran vb find v(b) at=99u
.end
