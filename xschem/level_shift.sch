v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER} -60 -170 0 0 0.4 0.4 {}
T {vddd inverter for inb, small, it drives only MN2} 160 -12 0 0 0.25 0.25 {}
T {PULL-DOWNS AND LATCH} 620 -170 0 0 0.4 0.4 {}
T {weak latch load, L=4u} 850 -12 0 0 0.25 0.25 {}
T {wide, pulls down against MP1 at 1.08 V drive} 850 88 0 0 0.25 0.25 {}
T {weaker than MP1 (L=6u), so out powers up low} 860 248 0 0 0.25 0.25 {}
T {wide, pulls down against MP2 at 1.08 V drive} 860 348 0 0 0.25 0.25 {}
T {POWER-UP STATE} 1290 -170 0 0 0.4 0.4 {}
T {about 24 fF, holds out low while vdd ramps} 1350 72 0 0 0.25 0.25 {}
T {about 24 fF, lifts outb with vdd} 1350 262 0 0 0.25 0.25 {}
N 50 -50 50 0 {}
N 50 30 50 70 {}
N 50 100 50 150 {}
N 740 -50 740 0 {}
N 740 30 740 70 {}
N 740 100 740 150 {}
N 750 210 750 260 {}
N 750 290 750 330 {}
N 750 360 750 410 {}
N 1650 -50 1650 -30 {}
N 1650 30 1650 50 {}
N 1650 140 1650 160 {}
N 1650 220 1650 240 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 30 0 0 0 {name=MI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 30 100 0 0 {name=MI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 100 0 0 {name=MN1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 730 360 0 0 {name=MN2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 730 260 0 0 {name=MP2 l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1650 0 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1650 190 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 10 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 50 -50 0 1 {name=l2 lab=vddd}
C {lab_pin.sym} 50 50 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 10 100 0 0 {name=l4 lab=in}
C {lab_pin.sym} 50 150 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l6 lab=out}
C {lab_pin.sym} 740 -50 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 740 50 0 1 {name=l8 lab=outb}
C {lab_pin.sym} 700 100 0 0 {name=l9 lab=in}
C {lab_pin.sym} 740 150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 710 260 0 0 {name=l11 lab=outb}
C {lab_pin.sym} 750 210 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 750 310 0 1 {name=l13 lab=out}
C {lab_pin.sym} 710 360 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 750 410 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1650 -50 0 1 {name=l16 lab=out}
C {lab_pin.sym} 1650 50 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1650 140 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1650 240 0 1 {name=l19 lab=outb}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vddd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {opin.sym} -400 200 0 0 {name=p6 lab=outb}
