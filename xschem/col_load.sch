v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COLUMN SINK} -300 -320 0 0 0.3 0.3 {}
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
T {ECLIPSE CLAMP} -300 180 0 0 0.3 0.3 {}
T {1 uA from the sink's diode} -260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 360 0 0 {name=M3 l=5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 330 0 1 {name=l9 lab=clamp_bias}
C {lab_pin.sym} -120 360 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} -80 390 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 360 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 360 0 0 {name=M4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 80 360 0 0 {name=l14 lab=clamp_bias}
C {lab_pin.sym} 120 390 0 1 {name=l15 lab=clamp_bias}
C {lab_pin.sym} 120 360 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 360 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 360 0 0 {name=l18 lab=clamp_bias}
C {lab_pin.sym} 320 390 0 1 {name=l19 lab=clamp_gate}
C {lab_pin.sym} 320 360 0 1 {name=l20 lab=vdd}
T {clamp_gate = vcm + Vsg, in its own well, so vcm carries no current} 340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 560 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l21 lab=clamp_gate}
C {lab_pin.sym} 280 560 0 0 {name=l22 lab=vcm}
C {lab_pin.sym} 320 590 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 560 0 1 {name=l24 lab=clamp_gate}
T {on in phi2 only, so the signal sample is never clamped} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 360 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 360 0 0 {name=l26 lab=phi2}
C {lab_pin.sym} 620 390 0 1 {name=l27 lab=clamp_drain}
C {lab_pin.sym} 620 360 0 1 {name=l28 lab=vss}
T {holds col near vcm while the reset level is sampled} 640 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 560 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l29 lab=clamp_drain}
C {lab_pin.sym} 580 560 0 0 {name=l30 lab=clamp_gate}
C {lab_pin.sym} 620 590 0 1 {name=l31 lab=col}
C {lab_pin.sym} 620 560 0 1 {name=l32 lab=vss}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=col}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=ibias}
C {iopin.sym} -300 -170 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vcm}
C {iopin.sym} -300 -110 0 0 {name=p6 lab=phi2}
