* HOATS buffer alone in unity gain, inp and pbias at their loop values, out into the ADC input
.include adc_input.spice

* SOURCES
vsupply supply 0 {vdd}
rsupply supply vdd 10
vinput input 0 {loop_vo}
rinput input inp 1k
vbias bias_source 0 {loop_pbias}
rbias bias_source pbias 1k
venable enable_source 0 {vdd}
renable enable_source en 1k

* BUFFER WITH INN ON OUT, ADC SWITCH CLOSED INTO 2 PF
xdut vdd en pbias inp filtered filtered out out 0 hoats_buffer
xadc out vdd 0 vdd 0 adc_input

.control
save v(inp) v(out)
op
let offset_mv = 1000 * (v(out) - v(inp))
print offset_mv
.endc
.end
