* HOATS recovery from a 2 us pulse low on en
.param pulse_width=2u
.include enable_pulse.spice
.end
