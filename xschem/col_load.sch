v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COLUMN SINK} -60 -170 0 0 0.4 0.4 {}
T {M2 takes the 5 uA from bias_gen, M1 sinks the same from col,
L=5u for rout, W/L=2 for a low vdsat} 0 72 0 0 0.25 0.25 {}
T {CLAMP BIAS} 550 -170 0 0 0.4 0.4 {}
T {PMOS diode for the clamp current, the same size as M5} 790 -12 0 0 0.25 0.25 {}
T {a fifth of the sink's diode, 1 uA} 790 88 0 0 0.25 0.25 {}
T {copies the 1 uA into the follower M6} 830 248 0 0 0.25 0.25 {}
T {PMOS follower, clamp_gate = vcm + Vsg, in its own well, so vcm carries no current} 830 348 0 0 0.25 0.25 {}
T {ECLIPSE CLAMP} 1550 -170 0 0 0.4 0.4 {}
T {switch in the follower's drain, on in phi2 only, so the signal sample is never clamped} 1840 -12 0 0 0.25 0.25 {}
T {NMOS follower, holds col near vcm while the reset level is sampled} 1840 88 0 0 0.25 0.25 {}
N 20 -40 20 -30 {}
N 20 -50 20 -40 {}
N -20 -40 -20 0 {}
N -20 -40 20 -40 {}
N 20 0 20 50 {}
N 20 50 220 50 {}
N 220 -50 220 -30 {}
N 220 0 220 50 {}
N 680 -50 680 0 {}
N 680 30 680 40 {}
N 680 40 680 70 {}
N 640 0 640 40 {}
N 640 40 680 40 {}
N 680 100 680 150 {}
N 720 210 720 260 {}
N 720 290 720 360 {}
N 720 390 720 410 {}
N 1720 -50 1720 -30 {}
N 1720 30 1720 70 {}
N 1720 0 1770 0 {}
N 1720 130 1720 150 {}
N 1720 100 1770 100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 100 0 0 {name=M3 l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 0 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 260 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 360 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 -50 0 1 {name=l3 lab=col}
C {lab_pin.sym} 220 50 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 680 -50 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 680 50 0 1 {name=l6 lab=clamp_bias}
C {lab_pin.sym} 640 100 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 680 150 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 680 260 0 0 {name=l9 lab=clamp_bias}
C {lab_pin.sym} 720 210 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 720 310 0 1 {name=l11 lab=clamp_gate}
C {lab_pin.sym} 680 360 0 0 {name=l12 lab=vcm}
C {lab_pin.sym} 720 410 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l14 lab=phi2}
C {lab_pin.sym} 1770 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1720 -50 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1720 50 0 1 {name=l17 lab=clamp_drain}
C {lab_pin.sym} 1680 100 0 0 {name=l18 lab=clamp_gate}
C {lab_pin.sym} 1770 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1720 150 0 1 {name=l20 lab=col}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p2 lab=col}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 200 0 0 {name=p6 lab=phi2}
