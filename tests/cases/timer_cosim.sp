* Wake-up timer cosimulation

* The test writes timer_model.sp beside this deck, with the d_cosim model named timer
* and the path of the Verilator library built under build/cosim.
.include timer_model.sp

* clock of 100 ns period, with rising edges at 50 ns + k * 100 ns
vclock clk 0 PULSE(0 1.8 50n 1n 1n 49n 100n)

* reset pulse, low from 10 ns to 30 ns
vreset reset_n 0 PWL(0 1.8 10n 1.8 11n 0 30n 0 31n 1.8)

* load for the rising edge at 250 ns only
vload load 0 PWL(0 0 225n 0 226n 1.8 325n 1.8 326n 0)

* enable, off from 1225 ns to 1425 ns to hold the count through two edges
venable enable 0 PWL(0 1.8 1225n 1.8 1226n 0 1425n 0 1426n 1.8)

* logic levels for the constant buses
vone one 0 1.8
vzero zero 0 0

* inputs to the digital side
ainputs [clk reset_n enable load one zero] [clk_d reset_d enable_d load_d one_d zero_d] input_bridge
.model input_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n

* timer, buses most significant bit first
* load_value 65530, window_open 65534, window_length 4
atimer [clk_d reset_d enable_d load_d
+ one_d one_d one_d one_d one_d one_d one_d one_d one_d one_d one_d one_d one_d zero_d one_d zero_d
+ one_d one_d one_d one_d one_d one_d one_d one_d one_d one_d one_d one_d one_d one_d one_d zero_d
+ zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d one_d zero_d zero_d]
+ [gated_d window_d count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d] timer

* outputs back to voltages
aoutputs [gated_d window_d count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [gated_clock window count15 count14 count13 count12 count11 count10 count9 count8
+ count7 count6 count5 count4 count3 count2 count1 count0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1640n
wrdata timer_cosim.out v(clk) v(reset_n) v(enable) v(load) v(gated_clock) v(window)
+ v(count15) v(count14) v(count13) v(count12) v(count11) v(count10) v(count9) v(count8)
+ v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc

.end
