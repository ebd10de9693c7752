* Mirror ratio bench

* bias the PMOS mirror of the bandgap, drawn 1:1:2
Xpmos dp dp dp2 dp3 vdd mirror_pfet_l16
Vsupply vdd 0 {vdd}
Ipmos dp 0 0.5u
Epmos2 hold_p2 0 dp 0 1
Epmos3 hold_p3 0 dp 0 1
Vpmos2 dp2 hold_p2 0
Vpmos3 dp3 hold_p3 0

* bias the bandgap's PMOS mirror, drawn 1:1:2:2 in two rows
Xbandgap db db db2 db3 db4 vdd mirror_pfet_bandgap
Ibandgap db 0 0.5u
Ebandgap2 hold_b2 0 db 0 1
Ebandgap3 hold_b3 0 db 0 1
Ebandgap4 hold_b4 0 db 0 1
Vbandgap2 db2 hold_b2 0
Vbandgap3 db3 hold_b3 0
Vbandgap4 db4 hold_b4 0

* bias the amplifier's PMOS load, drawn 1:1
Xload dl dl dl2 vdd mirror_pfet_load
Iload dl 0 0.5u
Eload2 hold_l2 0 dl 0 1
Vload2 dl2 hold_l2 0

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
let deviation_b2 = 100 * (i(vbandgap2) / 0.5u / 1 - 1)
let deviation_b3 = 100 * (i(vbandgap3) / 0.5u / 2 - 1)
let deviation_b4 = 100 * (i(vbandgap4) / 0.5u / 2 - 1)
let deviation_l2 = 100 * (i(vload2) / 0.5u / 1 - 1)
let error_p2 = abs(deviation_p2)
let error_p3 = abs(deviation_p3)
let error_n2 = abs(deviation_n2)
let error_b2 = abs(deviation_b2)
let error_b3 = abs(deviation_b3)
let error_b4 = abs(deviation_b4)
let error_l2 = abs(deviation_l2)
echo "deviation_pfet_d2_pct = $&deviation_p2"
echo "deviation_pfet_d3_pct = $&deviation_p3"
echo "deviation_nfet_d2_pct = $&deviation_n2"
echo "deviation_bandgap_d2_pct = $&deviation_b2"
echo "deviation_bandgap_d3_pct = $&deviation_b3"
echo "deviation_bandgap_d4_pct = $&deviation_b4"
echo "deviation_load_d2_pct = $&deviation_l2"
echo "ratio_error_pct = $&error_p2"
echo "ratio_error_pct = $&error_p3"
echo "ratio_error_pct = $&error_n2"
echo "ratio_error_pct = $&error_b2"
echo "ratio_error_pct = $&error_b3"
echo "ratio_error_pct = $&error_b4"
echo "ratio_error_pct = $&error_l2"

* print each output current in uA for the flat-netlist check
let current_p2 = 1e6 * i(vpmos2)
let current_p3 = 1e6 * i(vpmos3)
let current_n2 = 1e6 * i(vnmos2)
let current_b2 = 1e6 * i(vbandgap2)
let current_b3 = 1e6 * i(vbandgap3)
let current_b4 = 1e6 * i(vbandgap4)
let current_l2 = 1e6 * i(vload2)
echo "current_pfet_d2_ua = $&current_p2"
echo "current_pfet_d3_ua = $&current_p3"
echo "current_nfet_d2_ua = $&current_n2"
echo "current_bandgap_d2_ua = $&current_b2"
echo "current_bandgap_d3_ua = $&current_b3"
echo "current_bandgap_d4_ua = $&current_b4"
echo "current_load_d2_ua = $&current_l2"
.endc
.end
