* Supply rejection bench by AC analysis

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 DC {vdd} AC 1
Cclock clk 0 50f

.control
ac dec 20 100 10meg
let rejection = -db(v(vref))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1m_db find rejection at=1meg
.endc
.end
