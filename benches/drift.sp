* Drift bench

* VREF is read from operating points from -25 to 80 C in 1 C steps before any
* transient, so that a dead ring still leaves vref_drift judged. The post script
* measures the frequency from the waveforms over whole periods after the start-up
* has settled. The meas lines time six periods of the same ring node again for the
* block check, and fail where the ring does not run.

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 DC {vdd} PWL(0 0 1u {vdd})
Cclock clk 0 50f

* replica of the start-up switch, biased as M6 is, to read its leakage into the gate line
Bgate gate_copy 0 V = v(xdut.xbandgap.gate)
Bstartup startup_copy 0 V = v(xdut.xbandgap.startup)
Vleak gate_copy leak_drain 0
Xleak leak_drain startup_copy 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2

.control

* solve VREF and the start-up leakage afresh at each temperature
* A DC sweep starts each point from the one before, and on the extracted block Newton
* then stops about 0.1 mV short of the solution. Each point here is solved afresh after
* a reset. A fresh point can land on another DC solution of the block, so a point more
* than 10 mV from the one before, or the first point from a fresh one at 27 C, is solved
* again from that one, says so, and may then lag by the same 0.1 mV.
* Each plot is freed once written, since 106 plots of the extracted block hold over 1 GB.
let before = 27
let celsius = -25
reset
dc temp 27 27 1
set previous = $&v(vref)
destroy all
while celsius <= 80
  reset
  dc temp $&celsius $&celsius 1
  if abs(v(vref) - $previous) > 0.01
    echo "drift: solving $&celsius C again from $&before C"
    reset
    dc temp $&before $&before 1
    dc temp $&celsius $&celsius 1
  end
  if celsius > -25
    set appendwrite
  end
  set previous = $&v(vref)
  wrdata drift_dc v(vref) i(vleak)
  destroy all
  let before = celsius
  let celsius = celsius + 1
end
unset appendwrite

* run one transient at each temperature
option temp = -25
tran 50n 100u 40u
wrdata drift_tran_m25 v(clk) v(vref) v(xdut.xring.ring1)
meas tran period_m25 trig v(xdut.xring.ring1) val=0.9 fall=2 targ v(xdut.xring.ring1) val=0.9 fall=8

option temp = 0
tran 50n 100u 40u
wrdata drift_tran_0 v(clk) v(vref) v(xdut.xring.ring1)
meas tran period_0 trig v(xdut.xring.ring1) val=0.9 fall=2 targ v(xdut.xring.ring1) val=0.9 fall=8

option temp = 27
tran 50n 100u 40u
wrdata drift_tran_27 v(clk) v(vref) v(xdut.xring.ring1)
meas tran period_27 trig v(xdut.xring.ring1) val=0.9 fall=2 targ v(xdut.xring.ring1) val=0.9 fall=8

option temp = 55
tran 50n 100u 40u
wrdata drift_tran_55 v(clk) v(vref) v(xdut.xring.ring1)
meas tran period_55 trig v(xdut.xring.ring1) val=0.9 fall=2 targ v(xdut.xring.ring1) val=0.9 fall=8

option temp = 80
tran 50n 100u 40u
wrdata drift_tran_80 v(clk) v(vref) v(xdut.xring.ring1)
meas tran period_80 trig v(xdut.xring.ring1) val=0.9 fall=2 targ v(xdut.xring.ring1) val=0.9 fall=8
.endc
.end
