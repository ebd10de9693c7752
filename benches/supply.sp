* Supply bench

* One run steps VDD through 1.71, 1.8 and 1.89 V, so that the shift is taken
* against the 1.8 V frequency of the same sample and temperature. Each transient
* starts from its operating point, and a current pulse pulls the first ring node
* down so that the ring runs at once. The post script times five whole periods
* from 20 us on.

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 DC {vdd}
Cclock clk 0 50f

* pull the first ring node down as the transient starts, so the ring runs at once
Ikick xdut.xring.ring1 0 PULSE(0 4u 0 1n 1n 100n 1)

.control

* run one transient at each supply
alterparam vdd = 1.71
reset
tran 50n 70u
wrdata supply_171 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)

alterparam vdd = 1.8
reset
tran 50n 70u
wrdata supply_180 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)

alterparam vdd = 1.89
reset
tran 50n 70u
wrdata supply_189 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)
.endc
.end
