v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @pinlist bandgap_vco"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 4 -60 -50 60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VDD dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VREF dir=out}
B 5 77.5 17.5 82.5 22.5 {name=CLK dir=out}
T {VDD} -55 -26 0 0 0.2 0.2 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
T {VREF} 55 -26 0 1 0.2 0.2 {}
T {CLK} 55 14 0 1 0.2 0.2 {}
T {bandgap_vco} 0 -45 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
