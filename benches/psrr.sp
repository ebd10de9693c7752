* Supply rejection bench with the ring running

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Cclock clk 0 50f

* supply with both tones in series, their signs set by sign_10k and sign_1m
.param sign_10k = 1
.param sign_1m = 0
.param amplitude_10k = 0.01
.param amplitude_1m = 0.03
Vsupply vdd tone_low DC {vdd}
Vtone_10k tone_low tone_high SIN(0 {sign_10k * amplitude_10k} 10k)
Vtone_1m tone_high 0 SIN(0 {sign_1m * amplitude_1m} 1meg)

* pull the first ring node to ground through 10 kOhm for 100 ns as each transient starts
Skick xdut.xring.ring1 0 kick_control 0 kick_switch
Vkick kick_control 0 PULSE(0 1 0 1n 1n 100n 1)
.model kick_switch sw vt=0.5 ron=10k roff=1e12

.control
tran 50n 130u
wrdata rejection_a v(vref) v(vdd)
alterparam sign_10k = -1
alterparam sign_1m = 1
reset
tran 50n 130u
wrdata rejection_b v(vref) v(vdd)
alterparam sign_1m = -1
reset
tran 50n 130u
wrdata rejection_c v(vref) v(vdd)
.endc
.end
