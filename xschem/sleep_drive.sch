v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOGIC SUPPLY ABSENT} -60 -170 0 0 0.4 0.4 {}
T {wide, pulls absent down against the keeper from vddd at 1.08 V} 160 -12 0 0 0.25 0.25 {}
T {weak keeper, L=10u, off once vddd is up} 160 88 0 0 0.25 0.25 {}
T {inverter, its output gates the keeper} 160 248 0 0 0.25 0.25 {}
T {about 24 fF, lifts absent with vdd} 160 438 0 0 0.25 0.25 {}
T {about 24 fF, holds present low while vdd ramps} 160 678 0 0 0.25 0.25 {}
T {SHIFTER PULL} 620 -170 0 0 0.4 0.4 {}
T {pulls the shifter's outb low while vddd is absent, against its 0.5/4 um pull-up} 800 -12 0 0 0.25 0.25 {}
T {INVERTER CHAIN} 1290 -170 0 0 0.4 0.4 {}
T {restores the shifter's weak output for every hold} 1470 -12 0 0 0.25 0.25 {}
T {2 um PMOS keeps sleep_n high through the operating point's gmin steps} 1470 248 0 0 0.25 0.25 {}
N 80 -50 80 -30 {}
N 80 30 80 50 {}
N 80 100 80 120 {}
N 80 180 80 200 {}
N 80 260 80 280 {}
N 80 340 80 360 {}
N 80 440 80 460 {}
N 80 520 80 540 {}
N 80 600 80 620 {}
N 80 670 80 690 {}
N 80 750 80 770 {}
N 80 360 80 380 {}
N 740 -50 740 -30 {}
N 740 30 740 50 {}
N 1410 -50 1410 -30 {}
N 1410 30 1410 50 {}
N 1410 100 1410 120 {}
N 1410 180 1410 200 {}
N 1410 260 1410 280 {}
N 1410 340 1410 360 {}
N 1410 410 1410 430 {}
N 1410 490 1410 510 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 0 0 0 {name=MD1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 0 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} 80 -50 0 1 {name=l2 lab=absent}
C {lab_pin.sym} 80 50 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 150 0 0 {name=MD2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 150 0 0 {name=l5 lab=present}
C {lab_pin.sym} 80 100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 80 200 0 1 {name=l7 lab=absent}
C {lab_pin.sym} 80 150 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 310 0 0 {name=MD3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 40 310 0 0 {name=l9 lab=absent}
C {lab_pin.sym} 80 260 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 80 360 0 1 {name=l11 lab=present}
C {lab_pin.sym} 80 310 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 410 0 0 {name=MD4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 40 410 0 0 {name=l13 lab=absent}
C {lab_pin.sym} 80 460 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 80 410 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 80 570 0 0 {name=CD1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 80 520 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 80 620 0 1 {name=l18 lab=absent}
C {sg13g2_pr/cap_cmim.sym} 80 720 0 0 {name=CD2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 80 670 0 1 {name=l19 lab=present}
C {lab_pin.sym} 80 770 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MD5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l21 lab=absent}
C {lab_pin.sym} 740 -50 0 1 {name=l22 lab=latch_n}
C {lab_pin.sym} 740 50 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1390 0 0 0 {name=MI1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 0 0 0 {name=l25 lab=in}
C {lab_pin.sym} 1410 -50 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1410 50 0 1 {name=l27 lab=sleep_n}
C {lab_pin.sym} 1410 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1390 150 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 150 0 0 {name=l29 lab=in}
C {lab_pin.sym} 1410 100 0 1 {name=l30 lab=sleep_n}
C {lab_pin.sym} 1410 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1410 150 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1390 310 0 0 {name=MI3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 310 0 0 {name=l33 lab=sleep_n}
C {lab_pin.sym} 1410 260 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1410 360 0 1 {name=l35 lab=sleep}
C {lab_pin.sym} 1410 310 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1390 460 0 0 {name=MI4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 460 0 0 {name=l37 lab=sleep_n}
C {lab_pin.sym} 1410 410 0 1 {name=l38 lab=sleep}
C {lab_pin.sym} 1410 510 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1410 460 0 1 {name=l40 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vddd}
C {ipin.sym} -400 120 0 0 {name=p4 lab=in}
C {iopin.sym} -400 160 0 0 {name=p5 lab=latch_n}
C {opin.sym} -400 200 0 0 {name=p6 lab=sleep}
C {opin.sym} -400 240 0 0 {name=p7 lab=sleep_n}
