* extracted ring for the ring capacitance tests, 40 fF of wire on each ring node
.subckt ring_vco VDD VREF CLK VSS
Cw0 ring1 VSS 30f
Cw1 ring1__a_1_2n3 VDD 10f
Cw2 ring2 VSS 4e-14
Cw3 ring3 VSS 0.04p
Cw4 ring4__label1 VSS 40f
Cw5 ring5 VSS 40f
Cw6 control VSS 100f
.ends
