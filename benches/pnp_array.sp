* PNP array area ratio bench

* bias the W0p68 arrays
Xsmall_low ec_small_low eo_small_low 0 0 pnp_array_w0p68
Xsmall_high ec_small_high eo_small_high 0 0 pnp_array_w0p68
Ismall_low_c 0 ec_small_low 125n
Ismall_low_o 0 eo_small_low 1u
Ismall_high_c 0 ec_small_high 1u
Ismall_high_o 0 eo_small_high 1u

* bias the W3p40 arrays
Xlarge_low ec_large_low eo_large_low 0 0 pnp_array_w3p40
Xlarge_high ec_large_high eo_large_high 0 0 pnp_array_w3p40
Ilarge_low_c 0 ec_large_low 125n
Ilarge_low_o 0 eo_large_low 1u
Ilarge_high_c 0 ec_large_high 1u
Ilarge_high_o 0 eo_large_high 1u

* bias the bandgap's array, B3 at 1 uA beside it
Xblock_low ec_block_low eo_block_low e3_block_low 0 pnp_array_bandgap
Xblock_high ec_block_high eo_block_high e3_block_high 0 pnp_array_bandgap
Iblock_low_c 0 ec_block_low 125n
Iblock_low_o 0 eo_block_low 1u
Iblock_low_3 0 e3_block_low 1u
Iblock_high_c 0 ec_block_high 1u
Iblock_high_o 0 eo_block_high 1u
Iblock_high_3 0 e3_block_high 1u

* thermal voltage at the run temperature
Bthermal vt 0 V = 8.617333262e-5*(temper+273.15)

.control
op

* derive the ideality from the centre unit at two currents
let vt_run = v(vt)
let n_small = (v(ec_small_high) - v(ec_small_low)) / (vt_run * ln(8))
let n_large = (v(ec_large_high) - v(ec_large_low)) / (vt_run * ln(8))
let n_block = (v(ec_block_high) - v(ec_block_low)) / (vt_run * ln(8))

* compare the centre at 1/8 current with the outer eight
let area_small = 8 * exp((v(ec_small_low) - v(eo_small_low)) / (n_small * vt_run))
let area_large = 8 * exp((v(ec_large_low) - v(eo_large_low)) / (n_large * vt_run))
let area_block = 8 * exp((v(ec_block_low) - v(eo_block_low)) / (n_block * vt_run))
let dveb_small = 1000 * (v(ec_small_high) - v(eo_small_high))
let dveb_large = 1000 * (v(ec_large_high) - v(eo_large_high))
let dveb_block = 1000 * (v(ec_block_high) - v(eo_block_high))
let veb3_block = 1000 * v(e3_block_high)

echo "ideality_w0p68 = $&n_small"
echo "ideality_w3p40 = $&n_large"
echo "ideality_bandgap = $&n_block"
echo "area_ratio = $&area_small"
echo "area_ratio = $&area_large"
echo "area_ratio = $&area_block"
echo "dveb_mv_w0p68 = $&dveb_small"
echo "dveb_mv_w3p40 = $&dveb_large"
echo "dveb_mv_bandgap = $&dveb_block"
echo "veb3_mv_bandgap = $&veb3_block"
.endc
.end
