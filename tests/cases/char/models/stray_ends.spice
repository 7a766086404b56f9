* an .ends with no subcircuit open

.subckt insh_fet_n d g s b
r1 d s 10k
.ends insh_fet_n
.ends
