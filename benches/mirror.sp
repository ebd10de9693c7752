* Mirror ratio bench

* D1 of each mirror is diode-connected at the bandgap's 0.5 uA branch current,
* and every other drain is held at the voltage of D1 through a unit-gain copy,
* so each output reads the units' match at equal drain voltage.

* bias the PMOS mirror of the bandgap, drawn 1:1:2
Xpmos dp dp dp2 dp3 vdd mirror_pfet_l16
Vsupply vdd 0 {vdd}
Ipmos dp 0 0.5u
Epmos2 hold_p2 0 dp 0 1
Epmos3 hold_p3 0 dp 0 1
Vpmos2 dp2 hold_p2 0
Vpmos3 dp3 hold_p3 0

* bias the NMOS tail mirror, drawn 1:1
Xnmos dn dn dn2 0 mirror_nfet_l2
Inmos vdd dn 0.5u
Enmos2 hold_n2 0 dn 0 1
Vnmos2 hold_n2 dn2 0

.control
op

* compare each output with its drawn ratio, signed and as a magnitude
let reference_p = 0.5u
let reference_n = 0.5u
let deviation_p2 = 100 * (i(vpmos2) / reference_p / 1 - 1)
let deviation_p3 = 100 * (i(vpmos3) / reference_p / 2 - 1)
let deviation_n2 = 100 * (i(vnmos2) / reference_n / 1 - 1)
let error_p2 = abs(deviation_p2)
let error_p3 = abs(deviation_p3)
let error_n2 = abs(deviation_n2)
echo "deviation_pfet_d2_pct = $&deviation_p2"
echo "deviation_pfet_d3_pct = $&deviation_p3"
echo "deviation_nfet_d2_pct = $&deviation_n2"
echo "ratio_error_pct = $&error_p2"
echo "ratio_error_pct = $&error_p3"
echo "ratio_error_pct = $&error_n2"

* print each output current in uA for the flat-netlist check
let current_p2 = 1e6 * i(vpmos2)
let current_p3 = 1e6 * i(vpmos3)
let current_n2 = 1e6 * i(vnmos2)
echo "current_pfet_d2_ua = $&current_p2"
echo "current_pfet_d3_ua = $&current_p3"
echo "current_nfet_d2_ua = $&current_n2"
.endc
.end
