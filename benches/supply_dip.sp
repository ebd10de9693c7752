* Supply dip bench

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 PWL(0 1.8 40u 1.8 41u 0.6 61u 0.6 62u 1.8)
Cclock clk 0 50f

* pull the first ring node to ground through 10 kOhm for 100 ns as the transient starts
Skick xdut.xring.ring1 0 kick_control 0 kick_switch
Vkick kick_control 0 PULSE(0 1 0 1n 1n 100n 1)
.model kick_switch sw vt=0.5 ron=10k roff=1e12

.control
tran 50n 160u
wrdata supply_dip v(clk) v(vref) v(xdut.xring.ring1) v(vdd)
meas tran vref_before avg v(vref) from=20u to=40u
meas tran vref_after avg v(vref) from=120u to=160u
.endc
.end
