* Mismatch bench

* Each run is one mismatch sample at 27 C.

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 {vdd}
Cclock clk 0 50f

.control
op
echo "vref_v = $&v(vref)"
.endc
.end
