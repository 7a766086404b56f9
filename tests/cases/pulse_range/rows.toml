[[spec]]
name = "pgen_pulse_ps_tt"
figure = "pgen_pulse.pulse_ps"
corners = ["tt"]
min = 200
max = 300
