v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bandgap_vco.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=supply}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=ground}
C {lab_pin.sym} 80 -20 0 1 {name=l3 lab=reference}
C {lab_pin.sym} 80 20 0 1 {name=l4 lab=clock}
