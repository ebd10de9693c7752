* Supply rejection bench with the ring running

* Three transients start the ring at once from the operating point, as the current bench
* does, and add tones to VDD from the same instant, 10 mV at 10 kHz and 30 mV at 1 MHz: 10 kHz
* alone in the first run, and 10 kHz in opposite phase with 1 MHz in phase in the second and
* in opposite phase in the third. The post script projects VREF on each tone over the one whole 10 kHz period
* from 30 to 130 us, by which time the loop's answer to the tones' onset and VREF's own
* settling after the ring starts have died away. It reads 10 kHz from the first run against
* the mean of the others, in which every part that follows the 1 MHz tone cancels, and
* 1 MHz from the second against the third. Half the difference is VREF's part and half the
* sum the residue, which holds the ring's own kick on VREF, five times a ring period and
* near 1 MHz. AC on this block reads the rejection about the ring's metastable midpoint
* instead, which the psrr_ac bench keeps.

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
