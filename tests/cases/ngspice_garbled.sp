* a figure with a message run into its number
v1 a 0 1
r1 a 0 1k
.control
op
echo vb = 9.1e-01Warning:
echo vc = 0.5
.endc
.end
