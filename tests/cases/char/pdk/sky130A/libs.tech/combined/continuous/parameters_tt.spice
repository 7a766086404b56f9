* made-up parameters of the typical corner
.param insh_rsheet=1
