* a subcircuit that opens inside another

.subckt insh_fet_n d g s b
r1 d s 10k
.subckt insh_fet_p d g s b
r1 d s 20k
.ends insh_fet_p
.ends insh_fet_n
