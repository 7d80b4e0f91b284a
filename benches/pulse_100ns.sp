* HOATS recovery from a 100 ns pulse low on en
.param pulse_width=100n
.include enable_pulse.spice
.end
