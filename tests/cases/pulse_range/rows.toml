[[spec]]
name = "pgen_pulse_ps_tt"
figure = "pgen_pulse.pulse_ps"
corners = ["tt"]
min = 200
max = 300

[[spec]]
name = "pgen_p_slew_tt"
figure = "pgen_pulse.p_slew_ps"
corners = ["tt"]
max = 100
