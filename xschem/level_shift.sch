v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vddd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=outb}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {wide, pulls down against MP1 at 1.08 V drive} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN2 l=0.5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=inb}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {wide, pulls down against MP2 at 1.08 V drive} 820 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP1 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=outb}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=out}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {weak latch load, L=4u} 1080 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP2 l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=out}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=outb}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {weaker than MP1 so out powers up low} 1340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=C1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l25 lab=out}
C {lab_pin.sym} 1560 30 0 1 {name=l26 lab=vss}
T {holds out low while vdd ramps} 1600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l28 lab=outb}
T {lifts outb with vdd} 1860 -80 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vddd}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=in}
C {opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {opin.sym} -400 -100 0 0 {name=p6 lab=outb}
