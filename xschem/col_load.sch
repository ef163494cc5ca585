v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5 uA sink, L=5u for rout, W/L=2 for low vdsat} 140 -120 0 0 0.2 0.2 {}
T {diode from bias_gen current, same size} -260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M1 l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=col}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=M2 l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=vss}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=col}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=ibias}
