* Ring VCO drift bench, the ring alone

* bandgap for the reference level, loaded by nothing
Xbandgap bandgap_vdd reference 0 bandgap
Vbandgap bandgap_vdd 0 {vdd}

* ring under test with its clock load
Xdut vdd vref clk 0 ring_vco
Vsupply vdd 0 DC {vdd}
Vreference vref 0 DC 1.0
Cclock clk 0 50f

* pull the first ring node to ground through 10 kOhm for 100 ns as the transient starts,
* so that the ring runs at once and no node is driven past the rail
Skick xdut.ring1 0 kick_control 0 kick_switch
Vkick kick_control 0 PULSE(0 1 0 1n 1n 100n 1)
.model kick_switch sw vt=0.5 ron=10k roff=1e12

.control

* take the bandgap's VREF at 27 C and hold it on the ring
option temp = 27
op
let level = v(reference)
echo "vref_source_v = $&level"
alter vreference dc = $&level
alter vbandgap dc = 0

* run one transient at each temperature
option temp = -25
tran 50n 70u
wrdata ring_tran_m25 v(clk) v(vref) v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)

option temp = 0
tran 50n 70u
wrdata ring_tran_0 v(clk) v(vref) v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)

option temp = 27
tran 50n 70u
wrdata ring_tran_27 v(clk) v(vref) v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)

option temp = 55
tran 50n 70u
wrdata ring_tran_55 v(clk) v(vref) v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)

option temp = 80
tran 50n 70u
wrdata ring_tran_80 v(clk) v(vref) v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)
.endc
.end
