v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RESET} -60 -170 0 0 0.4 0.4 {}
T {PMOS resets pd hard to vdd, near minimum size to load pd
little} 0 72 0 0 0.25 0.25 {}
T {FOLLOWER AND SELECT} 520 -170 0 0 0.4 0.4 {}
T {follower for the 5 uA column sink, short for little gate capacitance on pd} 750 -12 0 0 0.25 0.25 {}
T {select switch, wide for a small drop} 750 88 0 0 0.25 0.25 {}
N 70 -50 70 0 {}
N 70 30 70 50 {}
N 640 -50 640 -30 {}
N 640 30 640 70 {}
N 640 0 690 0 {}
N 640 130 640 150 {}
N 640 100 690 100 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 50 0 0 0 {name=M1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 100 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 30 0 0 0 {name=l1 lab=rst_n}
C {lab_pin.sym} 70 -50 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 70 50 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 600 0 0 0 {name=l4 lab=pd}
C {lab_pin.sym} 690 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 640 -50 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 640 50 0 1 {name=l7 lab=source}
C {lab_pin.sym} 600 100 0 0 {name=l8 lab=sel}
C {lab_pin.sym} 690 100 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 640 150 0 1 {name=l10 lab=col}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sel}
C {iopin.sym} -400 160 0 0 {name=p5 lab=pd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=col}
