* Supply rejection bench with the ring running

* Two transients start the ring at once from the operating point, as the current bench
* does, and add a 10 mV tone at 10 kHz and one at 1 MHz to VDD from the same instant, in
* phase in the first run and in opposite phase in the second. The post script projects
* VREF on each tone over the one whole 10 kHz period from 30 to 130 us, by which time the
* loop's answer to the tones' onset and VREF's own settling after the ring starts have died
* away. Half the difference of the two
* projections is VREF's part, and half their sum the residue, which holds the ring's own
* kick on VREF, five times a ring period and near 1 MHz. AC on this block reads the
* rejection about the ring's metastable midpoint instead, which the psrr_ac bench keeps.

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Cclock clk 0 50f

* supply with both tones in series, their sign set by phase_sign
.param phase_sign = 1
.param tone_amplitude = 0.01
Vsupply vdd tone_low DC {vdd}
Vtone_10k tone_low tone_high SIN(0 {phase_sign * tone_amplitude} 10k)
Vtone_1m tone_high 0 SIN(0 {phase_sign * tone_amplitude} 1meg)

* pull the first ring node to ground through 10 kOhm for 100 ns as each transient starts
Skick xdut.xring.ring1 0 kick_control 0 kick_switch
Vkick kick_control 0 PULSE(0 1 0 1n 1n 100n 1)
.model kick_switch sw vt=0.5 ron=10k roff=1e12

.control
tran 50n 130u
wrdata rejection_plus v(vref) v(vdd)
alterparam phase_sign = -1
reset
tran 50n 130u
wrdata rejection_minus v(vref) v(vdd)
.endc
.end
