* an instance of a subcircuit that does not exist
v1 a 0 1
r1 a b 1k
x1 b 0 nosuch
.op
.end
