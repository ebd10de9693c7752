* Ring VCO supply bench, the ring alone

* bandgap for the reference level, loaded by nothing
Xbandgap bandgap_vdd reference 0 bandgap
Vbandgap bandgap_vdd 0 1.8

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

* read back the run's temperature after the reference is taken at 27 C
Bthermometer thermometer 0 V = temper

.control

* take the run's temperature, then the bandgap's VREF at 27 C, as variables that outlive a reset
op
let thermometer_vector = v(thermometer)
set run_temperature = "$&thermometer_vector"
option temp = 27
op
let level_vector = v(reference)
set level = "$&level_vector"
echo "vref_source_v = $level"

* run one transient at each supply, holding the reference after every reset. A reset
* takes the temperature that stands when it runs, so the run's is set on both sides.
alterparam vdd = 1.71
option temp = $run_temperature
reset
alter vreference dc = $level
alter vbandgap dc = 0
option temp = $run_temperature
tran 50n 70u
wrdata supply_171 v(clk) v(vref) v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)

alterparam vdd = 1.8
option temp = $run_temperature
reset
alter vreference dc = $level
alter vbandgap dc = 0
option temp = $run_temperature
tran 50n 70u
wrdata supply_180 v(clk) v(vref) v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)

alterparam vdd = 1.89
option temp = $run_temperature
reset
alter vreference dc = $level
alter vbandgap dc = 0
option temp = $run_temperature
tran 50n 70u
wrdata supply_189 v(clk) v(vref) v(xdut.ring1) v(xdut.ring2) v(xdut.ring3) v(xdut.ring4) v(xdut.ring5)
.endc
.end
