* Pair offset bench

* bias the bandgap's input pair at its 0.5 uA tail
Xbig dab dbb gab gbb sb 0 pair_w10_l3
Itail_big sb 0 0.5u
Vcm_big gab 0 0.66
Vda_big drain dab 0
Vdb_big drain dbb 0
Bgb_big gbb 0 V = v(gab) + 1e8 * (i(vda_big) - i(vdb_big))

* bias the small pair at 1 uA
Xsmall das dbs gas gbs ss 0 pair_w4_l1
Itail_small ss 0 1u
Vcm_small gas 0 0.66
Vda_small drain das 0
Vdb_small drain dbs 0
Bgb_small gbs 0 V = v(gas) + 1e8 * (i(vda_small) - i(vdb_small))

Vdrain drain 0 1.0

.control
op
let offset_big = 1000 * (v(gbb) - v(gab))
let offset_small = 1000 * (v(gbs) - v(gas))
echo "offset_w10_l3_mv = $&offset_big"
echo "offset_w4_l1_mv = $&offset_small"
.endc
.end
