* rc charge through a subcircuit that is not defined
v1 a 0 pwl(0 0 1p 1)
x1 a b nosuch
c1 b 0 1p
.end
