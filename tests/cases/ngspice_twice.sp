* a figure printed twice
v1 a 0 1
r1 a 0 1k
.control
op
echo vb = 0.4
echo vb = 0.5
.endc
.end
