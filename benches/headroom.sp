* Amplifier headroom bench

* block under test with its clock load
Xdut vdd 0 vref clk bandgap_vco
Vsupply vdd 0 {vdd}
Cclock clk 0 50f

.control
alterparam vdd = 1.71
reset

* read the hot operating point
option temp = 80
op
let tail_vds = v(xdut.xbandgap.tail)
let pair_vgs = v(xdut.xbandgap.emitter1) - v(xdut.xbandgap.tail)
let mirror_vsg = v(vdd) - v(xdut.xbandgap.gate)
let m3_vsd = v(vdd) - v(vref)
echo "input_cm_80_v = $&v(xdut.xbandgap.emitter1)"
echo "tail_vds_80_v = $&tail_vds"
echo "pair_vgs_80_v = $&pair_vgs"
echo "mirror_vsg_80_v = $&mirror_vsg"
echo "m3_vsd_80_v = $&m3_vsd"

* read the cold operating point
option temp = -25
op
let tail_vds = v(xdut.xbandgap.tail)
let mirror_vsg = v(vdd) - v(xdut.xbandgap.gate)
let m3_vsd = v(vdd) - v(vref)
echo "input_cm_m25_v = $&v(xdut.xbandgap.emitter1)"
echo "tail_vds_m25_v = $&tail_vds"
echo "gate_m25_v = $&v(xdut.xbandgap.gate)"
echo "mirror_vsg_m25_v = $&mirror_vsg"
echo "m3_vsd_m25_v = $&m3_vsd"
.endc
.end
