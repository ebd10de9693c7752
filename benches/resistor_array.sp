* Resistor array ratio bench

* bias the R1 and R2 array
Xbandgap r1_a r1_b r2_a r2_b 0 resistor_array_w1p41
Vbandgap_r1 r1_b 0 0.2
Vbandgap_r2 r2_b 0 0.2
Ibandgap_r1 0 r1_a 1u
Ibandgap_r2 0 r2_a 1u

* bias the equal-group array
Xequal ra_a ra_b rb_a rb_b 0 resistor_array_w0p69
Vequal_ra ra_b 0 0.2
Vequal_rb rb_b 0 0.2
Iequal_ra 0 ra_a 1u
Iequal_rb 0 rb_a 1u

* bias the bandgap's R1, R2 and R3 array at 0.4 uA a group, near its R3 current, so
* that R3's 48 units drop no more than about 1.1 V
Xblock r1_a_block r1_b_block r2_a_block r2_b_block r3_a_block r3_b_block 0 resistor_array_bandgap
Vblock_r1 r1_b_block 0 0.2
Vblock_r2 r2_b_block 0 0.2
Vblock_r3 r3_b_block 0 0.2
Iblock_r1 0 r1_a_block 0.4u
Iblock_r2 0 r2_a_block 0.4u
Iblock_r3 0 r3_a_block 0.4u

.control
op

* compare each group pair with its drawn ratio
let r1 = (v(r1_a) - v(r1_b)) / 1u
let r2 = (v(r2_a) - v(r2_b)) / 1u
let ra = (v(ra_a) - v(ra_b)) / 1u
let rb = (v(rb_a) - v(rb_b)) / 1u
let deviation_bandgap = 100 * ((r2 / r1) / (21 / 4) - 1)
let deviation_equal = 100 * (rb / ra - 1)
let r1_block = (v(r1_a_block) - v(r1_b_block)) / 0.4u
let r2_block = (v(r2_a_block) - v(r2_b_block)) / 0.4u
let r3_block = (v(r3_a_block) - v(r3_b_block)) / 0.4u
let deviation_block_r2 = 100 * ((r2_block / r1_block) / (20 / 4) - 1)
let deviation_block_r3 = 100 * ((r3_block / r1_block) / (96 / 4) - 1)
let error_bandgap = abs(deviation_bandgap)
let error_equal = abs(deviation_equal)
let error_block_r2 = abs(deviation_block_r2)
let error_block_r3 = abs(deviation_block_r3)

let r1_kohm = r1 / 1000
let r2_kohm = r2 / 1000
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "deviation_w1p41_pct = $&deviation_bandgap"
echo "deviation_w0p69_pct = $&deviation_equal"
echo "ratio_error_pct = $&error_bandgap"
echo "deviation_bandgap_r2_pct = $&deviation_block_r2"
echo "deviation_bandgap_r3_pct = $&deviation_block_r3"
echo "ratio_error_pct = $&error_equal"
echo "ratio_error_pct = $&error_block_r2"
echo "ratio_error_pct = $&error_block_r3"
.endc
.end
