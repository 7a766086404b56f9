* a cell on the lowest of the made-up devices that call one another

.subckt insh_test_low A Y VGND VNB
xl Y A VGND VNB insh_dev_low
.ends
