set pulse_margin 0.040
set borrow_limit 0.090
