v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ng}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ng}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {L=10.2u trims the core to 1 uA with 150k} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN2 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=rs}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=ng}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {K = 4 as four units} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN3 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=pg}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=rs}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=ng}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MN4 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=rs}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=ng}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MN5 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=rs}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=ng}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R1 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l21 lab=rs}
C {lab_pin.sym} 1300 30 0 1 {name=l22 lab=vss}
T {150k, same segment as the trim resistor} 1340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1580 30 0 1 {name=l24 lab=ng}
C {lab_pin.sym} 1540 0 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 1580 0 0 1 {name=l26 lab=vdd}
T {1 uA unit, L=8u for rout} 1600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MP2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1840 30 0 1 {name=l28 lab=pg}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 1840 0 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MS1 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l32 lab=st1}
C {lab_pin.sym} -20 220 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l34 lab=vdd}
T {weak pull-up, about 0.3 uA in four long devices} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 220 0 0 {name=MS2 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l35 lab=st1}
C {lab_pin.sym} 280 250 0 1 {name=l36 lab=st2}
C {lab_pin.sym} 240 220 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 280 220 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 220 0 0 {name=MS3 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l39 lab=st2}
C {lab_pin.sym} 540 250 0 1 {name=l40 lab=st3}
C {lab_pin.sym} 500 220 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 540 220 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 220 0 0 {name=MS4 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l43 lab=st3}
C {lab_pin.sym} 800 250 0 1 {name=l44 lab=start}
C {lab_pin.sym} 760 220 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 800 220 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 220 0 0 {name=MS5 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l47 lab=start}
C {lab_pin.sym} 1060 250 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1020 220 0 0 {name=l49 lab=ng}
C {lab_pin.sym} 1060 220 0 1 {name=l50 lab=vss}
T {core copy holds start low once running} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=MS6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l51 lab=pg}
C {lab_pin.sym} 1320 250 0 1 {name=l52 lab=ng}
C {lab_pin.sym} 1280 220 0 0 {name=l53 lab=start}
C {lab_pin.sym} 1320 220 0 1 {name=l54 lab=vss}
T {kick, off in normal operation} 1340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 220 0 0 {name=MP3 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1580 250 0 1 {name=l56 lab=ib_load}
C {lab_pin.sym} 1540 220 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 1580 220 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 220 0 0 {name=MP4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 190 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1840 250 0 1 {name=l60 lab=ib_load}
C {lab_pin.sym} 1800 220 0 0 {name=l61 lab=pg}
C {lab_pin.sym} 1840 220 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MP5 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l64 lab=ib_load}
C {lab_pin.sym} -20 440 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 20 440 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MP6 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 280 470 0 1 {name=l68 lab=ib_load}
C {lab_pin.sym} 240 440 0 0 {name=l69 lab=pg}
C {lab_pin.sym} 280 440 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=MP7 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 540 470 0 1 {name=l72 lab=ib_load}
C {lab_pin.sym} 500 440 0 0 {name=l73 lab=pg}
C {lab_pin.sym} 540 440 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 440 0 0 {name=MP8 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 800 470 0 1 {name=l76 lab=ib_cds}
C {lab_pin.sym} 760 440 0 0 {name=l77 lab=pg}
C {lab_pin.sym} 800 440 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=MP9 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1060 470 0 1 {name=l80 lab=ib_cds}
C {lab_pin.sym} 1020 440 0 0 {name=l81 lab=pg}
C {lab_pin.sym} 1060 440 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=MP10 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1320 470 0 1 {name=l84 lab=ib_cds}
C {lab_pin.sym} 1280 440 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 1320 440 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 440 0 0 {name=MP11 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1580 470 0 1 {name=l88 lab=ib_cds}
C {lab_pin.sym} 1540 440 0 0 {name=l89 lab=pg}
C {lab_pin.sym} 1580 440 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 440 0 0 {name=MP12 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1840 470 0 1 {name=l92 lab=ib_cds}
C {lab_pin.sym} 1800 440 0 0 {name=l93 lab=pg}
C {lab_pin.sym} 1840 440 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MP13 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l96 lab=ib_buf}
C {lab_pin.sym} -20 660 0 0 {name=l97 lab=pg}
C {lab_pin.sym} 20 660 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=MP14 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 280 690 0 1 {name=l100 lab=ib_buf}
C {lab_pin.sym} 240 660 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 280 660 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MP15 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 540 690 0 1 {name=l104 lab=ib_buf}
C {lab_pin.sym} 500 660 0 0 {name=l105 lab=pg}
C {lab_pin.sym} 540 660 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 660 0 0 {name=MP16 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 800 690 0 1 {name=l108 lab=ib_buf}
C {lab_pin.sym} 760 660 0 0 {name=l109 lab=pg}
C {lab_pin.sym} 800 660 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MP17 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1060 690 0 1 {name=l112 lab=ib_trim}
C {lab_pin.sym} 1020 660 0 0 {name=l113 lab=pg}
C {lab_pin.sym} 1060 660 0 1 {name=l114 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -220 0 0 {name=p3 lab=ib_load}
C {opin.sym} -400 -180 0 0 {name=p4 lab=ib_cds}
C {opin.sym} -400 -140 0 0 {name=p5 lab=ib_buf}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ib_trim}
