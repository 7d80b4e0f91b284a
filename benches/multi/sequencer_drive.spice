* Sequencer in d_cosim with its 1.8 V output drivers, and the 10 MHz clock
.subckt sequencer_drive reset enable sel2 sel1 sel0 alive
+ sensor_en switch_on0 switch_on1 switch_on2 switch_on3 switch_on4 ready vccd

* INPUTS
aclock 0 clk_bit clock
.model clock d_osc cntl_array=[-1 1] freq_array=[10meg 10meg]
ainputs [reset enable alive sel2 sel1 sel0] [reset_bit enable_bit alive_bit sel2_bit sel1_bit sel0_bit] threshold
.model threshold adc_bridge in_low=0.6 in_high=0.9

* SEQUENCER, FIRST LISTED IS THE VECTOR'S TOP BIT
* Outputs leave 30 ns after the clock edge, longer than the deck's 20 ns largest step. With a shorter
* delay d_cosim cuts the analog step back to deliver an output, and if ngspice then rejects the cut
* step it must go back past Icarus's time, which d_cosim cannot do.
asequencer [clk_bit reset_bit enable_bit alive_bit sel2_bit sel1_bit sel0_bit]
+ [sensor_en_bit on4_bit on3_bit on2_bit on1_bit on0_bit ready_bit] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer"] delay=30n

* OUTPUT DRIVERS ON VCCD
aoutputs [sensor_en_bit on4_bit on3_bit on2_bit on1_bit on0_bit ready_bit]
+ [sensor_en_core on4_core on3_core on2_core on1_core on0_core ready_core] level
.model level dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
xdrive_en sensor_en_core sensor_en vccd logic_buffer
xdrive4 on4_core switch_on4 vccd logic_buffer
xdrive3 on3_core switch_on3 vccd logic_buffer
xdrive2 on2_core switch_on2 vccd logic_buffer
xdrive1 on1_core switch_on1 vccd logic_buffer
xdrive0 on0_core switch_on0 vccd logic_buffer
xdrive_ready ready_core ready vccd logic_buffer
.ends sequencer_drive

* two 1.8 V inverters, as the output stage of a standard cell
.subckt logic_buffer in out vccd
xn1 middle in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
xp1 middle in vccd vccd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1
xn2 out middle 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
xp2 out middle vccd vccd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0 mult=1
.ends logic_buffer
