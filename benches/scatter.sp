* Scatter bench

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 DC {vdd}
Cclock clk 0 50f

* pull the first ring node to ground through 10 kOhm for 100 ns as the transient starts,
* so that the ring runs at once and no node is driven past the rail
Skick xdut.xring.ring1 0 kick_control 0 kick_switch
Vkick kick_control 0 PULSE(0 1 0 1n 1n 100n 1)
.model kick_switch sw vt=0.5 ron=10k roff=1e12

.control
tran 50n 250u
wrdata scatter v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5) i(vsupply)
meas tran supply_average avg i(vsupply) from=10u to=250u
.endc
.end
