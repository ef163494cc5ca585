v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate/pixel3t.py. Edit the script, not this file.} -300 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vdd}
T {PMOS reset, pd to vdd} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=source}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=source}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=col}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {wide for a small drop} 760 -60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=sel}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=pd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=col}
