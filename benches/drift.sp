* Drift bench

* VREF is read from operating points from -25 to 80 C in 5 C steps, and at 27 C,
* before any transient, so that a dead ring still leaves vref_drift judged. Each
* transient starts from its operating point, and a switch pulls the first ring
* node to ground for 100 ns so that the ring runs at once. The post script measures the
* frequency over five whole periods from 20 us on, and the meas lines time the same
* five periods of the same ring node again for the block check, and fail where the
* ring does not run.

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 DC {vdd}
Cclock clk 0 50f

* pull the first ring node to ground through 10 kOhm for 100 ns as the transient starts,
* so that the ring runs at once and no node is driven past the rail
* The switch is open while the operating points are solved, since ngspice's last resort for
* an operating point is a transient of its own, in which the pulse would start the ring.
Skick xdut.xring.ring1 0 kick_control 0 kick_switch
Vkick kick_control 0 PULSE(0 {kick} 0 1n 1n 100n 1)
.model kick_switch sw vt=0.5 ron=10k roff=1e12
.param kick = 0

* replica of the start-up switch, biased as M6 is, to read its leakage into the gate line
Bgate gate_copy 0 V = v(xdut.xbandgap.gate)
Bstartup startup_copy 0 V = v(xdut.xbandgap.startup)
Vleak gate_copy leak_drain 0
Xleak leak_drain startup_copy 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2

.control

* solve VREF and the start-up leakage afresh at each temperature
* A DC sweep starts each point from the one before, and on the extracted block Newton
* then stops about 0.1 mV short of the solution. Each point here is solved afresh after
* a reset. A fresh point can land on another DC solution of the block, or on the end of
* ngspice's transient fallback, which at ss and -15 C lies 5.3 mV low. So the first point
* is held within 10 mV of a fresh one at 27 C, and each later point within 2 mV of the
* line through the two before it, which the block's smooth drift, or a fault's, follows
* to within 0.1 mV. A point past its bound is solved again from the one before, says so,
* and may then lag by the same 0.1 mV.
* Each plot is freed once written, since the plots of the extracted block hold about 10 MB each.
set before = 27
reset
dc temp 27 27 1
set previous = $&v(vref)
set slope = 0
set bound = 0.01
destroy all
set first = 1
foreach celsius -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80
  reset
  dc temp $celsius $celsius 1
  let expected = ($previous) + ($slope) * (($celsius) - ($before))
  if abs(v(vref) - expected) > $bound
    echo "drift: solving $celsius C again from $before C"
    reset
    dc temp $before $before 1
    dc temp $celsius $celsius 1
  end
  if $first = 0
    set appendwrite
  end
  set first = 0
  let step = (v(vref) - ($previous)) / (($celsius) - ($before))
  set slope = $&step
  set bound = 0.002
  set previous = $&v(vref)
  wrdata drift_dc v(vref) i(vleak)
  destroy all
  set before = $celsius
end
unset appendwrite

* close the switch at the start of each transient, and run one at each temperature
alterparam kick = 1
reset
option temp = -25
tran 50n 64u
wrdata drift_tran_m25 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)
meas tran period_m25 trig v(xdut.xring.ring1) val=0.9 td=20u fall=1 targ v(xdut.xring.ring1) val=0.9 td=20u fall=6

option temp = 0
tran 50n 64u
wrdata drift_tran_0 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)
meas tran period_0 trig v(xdut.xring.ring1) val=0.9 td=20u fall=1 targ v(xdut.xring.ring1) val=0.9 td=20u fall=6

option temp = 27
tran 50n 64u
wrdata drift_tran_27 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)
meas tran period_27 trig v(xdut.xring.ring1) val=0.9 td=20u fall=1 targ v(xdut.xring.ring1) val=0.9 td=20u fall=6

option temp = 55
tran 50n 64u
wrdata drift_tran_55 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)
meas tran period_55 trig v(xdut.xring.ring1) val=0.9 td=20u fall=1 targ v(xdut.xring.ring1) val=0.9 td=20u fall=6

option temp = 80
tran 50n 64u
wrdata drift_tran_80 v(clk) v(vref) v(xdut.xring.ring1) v(xdut.xring.ring2) v(xdut.xring.ring3) v(xdut.xring.ring4) v(xdut.xring.ring5)
meas tran period_80 trig v(xdut.xring.ring1) val=0.9 td=20u fall=1 targ v(xdut.xring.ring1) val=0.9 td=20u fall=6
.endc
.end
