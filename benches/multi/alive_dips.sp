* HOATS multi-site alive through short dips of vdd to 0.5 V and 2.0 V, site 0 selected
.include ../../spice/hoats_multi.spice
.include ../adc_input.spice

* SUPPLIES AND ADC CLOCK
* The PWL is rewritten for each dip in the control block.
vsupply supply 0 pwl(0 0)
rsupply supply vdd 10
vlogic logic 0 {vccd}
rlogic logic vccd 10
rclock supply clk 1k
vclockb clockb_source 0 0
rclockb clockb_source clkb 1k
vvdd_level vdd_level 0 {vdd}

* 1.8 V REQUESTS, SITE 0 SELECTED FROM THE START
rsensor logic sensor_en 1k
rselect0 logic switch_on0 1k
rselect1 0 switch_on1 1k
rselect2 0 switch_on2 1k
rselect3 0 switch_on3 1k
rselect4 0 switch_on4 1k

* MULTI-SITE VERSION AND ADC LOAD, SWITCH TRACKING
xdut vdd vccd sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4 vout alive 0 hoats_multi
xadc vout clk clkb vdd 0 adc_input

.control
save v(vdd) v(alive)
let level = @vvdd_level[dc]
set vdd_final = $&level
let level = @vlogic[dc] / 2
set half = $&level
set shortest = 1
set missed = 0
set dead = 0

foreach depth 0.5 2.0
  foreach width 30n 100n 300n 1u

    * DIP AFTER START-UP, 5 NS EDGES
    let t_dip = 40u
    let t_low = t_dip + 5n
    let t_end = t_low + $width
    let t_back = t_end + 5n
    let t_stop = t_back + 15u
    alter @vsupply[pwl] = [ 0 0 1u 0 11u $vdd_final $&t_dip $vdd_final $&t_low $depth $&t_end $depth $&t_back $vdd_final ]
    tran 20n $&t_stop 0 50n

    * ALIVE LOW TIME
    meas tran alive_before find v(alive) at=$&t_dip
    if alive_before < $half
      set dead = 1
    end
    let low = v(alive) lt $half
    meas tran low_time integ low from=$&t_dip to=$&t_stop
    let low_ns = 1e9 * low_time
    if low_time > 0
      if low_time < $shortest
        set shortest = $&low_time
      end
    else
      let count = $missed + 1
      set missed = $&count
    end
    echo "dip to $depth V for $width: alive low $&low_ns ns"
    destroy all
  end
end

* no figure from a sensor that was not alive before the dips
if $dead = 0
  let alive_low_min_ns = 1e9 * $shortest
  let missed_dips = $missed
  print alive_low_min_ns
  print missed_dips
end
.endc
.end
