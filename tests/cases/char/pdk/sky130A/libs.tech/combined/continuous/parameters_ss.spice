* made-up parameters of the slow corner
.param insh_rsheet=2
