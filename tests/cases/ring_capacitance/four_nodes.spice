* extracted ring whose fifth node carries no wire capacitance
.subckt ring_vco VDD VREF CLK VSS
Cw0 ring1 VSS 40f
Cw1 ring2 VSS 40f
Cw2 ring3 VSS 40f
Cw3 ring4 VSS 40f
.ends
