* a subcircuit that is never closed

.subckt insh_fet_n d g s b
r1 d s 10k
.ends insh_fet_n

.subckt insh_fet_p d g s b
r1 d s 20k
