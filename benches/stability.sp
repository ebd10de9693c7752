* Loop stability bench

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 DC {vdd}
Cclock clk 0 50f

* pull the first ring node to ground through 10 kOhm for 100 ns as the transient starts
Skick xdut.xring.ring1 0 kick_control 0 kick_switch
Vkick kick_control 0 PULSE(0 1 0 1n 1n 100n 1)
.model kick_switch sw vt=0.5 ron=10k roff=1e12

* step 20 nA into the gate line at 40 us
Istep 0 xdut.xbandgap.gate PWL(0 0 40u 0 40.001u 20n)

.control
option temp = -25
tran 50n 140u
wrdata stability_m25 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xbandgap.gate)
meas tran vref_before_m25 avg v(vref) from=25u to=40u
meas tran vref_after_m25 avg v(vref) from=100u to=140u
reset
option temp = 80
tran 50n 140u
wrdata stability_80 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xbandgap.gate)
meas tran vref_before_80 avg v(vref) from=25u to=40u
meas tran vref_after_80 avg v(vref) from=100u to=140u
.endc
.end
