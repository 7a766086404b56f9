set pulse_longest 0.300
set borrow_limit 0.090
