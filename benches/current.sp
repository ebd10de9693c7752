* Supply current bench

* The post script averages the VDD current over whole VCO periods after the
* start-up has settled.

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Cclock clk 0 50f

.control
tran 50n 100u 40u
wrdata current v(clk) v(xdut.xring.ring1) i(vsupply)
meas tran supply_average avg i(vsupply) from=40u to=100u
.endc
.end
