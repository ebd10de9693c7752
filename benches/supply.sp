* Supply bench

* One run steps VDD through 1.71, 1.8 and 1.89 V, so that the shift is taken
* against the 1.8 V frequency of the same sample and temperature.

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Cclock clk 0 50f

.control

* run one transient at each supply
alterparam vdd = 1.71
reset
tran 50n 100u 40u
wrdata supply_171 v(clk) v(xdut.xring.ring1)

alterparam vdd = 1.8
reset
tran 50n 100u 40u
wrdata supply_180 v(clk) v(xdut.xring.ring1)

alterparam vdd = 1.89
reset
tran 50n 100u 40u
wrdata supply_189 v(clk) v(xdut.xring.ring1)
.endc
.end
