[tt_025C_1v80]
cell_leakage_power = "The kit states half of the characteriser's leakage in this test case."
