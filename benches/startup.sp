* Start-up bench

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 DC {vdd} PWL(0 0 {ramp} {vdd})
Cclock clk 0 50f
.param ramp = 1u

.control

* read the DC operating point as the drift bench does
op
wrdata startup_op v(vref)

* ramp the supply in 1 us
alterparam ramp = 1u
reset
tran 50n 75u
wrdata startup_fast v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)

* ramp the supply in 1 ms
alterparam ramp = 1m
reset
tran 100n 1.05m
wrdata startup_slow v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)
.endc
.end
