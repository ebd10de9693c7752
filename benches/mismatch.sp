* Mismatch bench

* Each run is one mismatch sample at 27 C.

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 {vdd}
Cclock clk 0 50f

* A few mismatch samples fail the direct solution and then source stepping, and the
* project's gminsteps=0 would leave them to the transient fallback, which diverges.
* Gmin stepping solves them, and a sample that it leaves in the dead state shows as a
* VREF near zero and fails the row.
.option gminsteps=10

.control
op
echo "vref_v = $&v(vref)"
.endc
.end
