* extracted ring without wire capacitors
.subckt ring_vco VDD VREF CLK VSS
C1 ring1 VSS 30f
.ends
