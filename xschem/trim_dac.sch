v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibtrim}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibtrim}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1 uA from bias_gen} 40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=ibtrim}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MA1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 540 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {weak inversion, keeps the tail above 0.4 V} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MA2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 800 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=sense}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1060 30 0 1 {name=l18 lab=mirror}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l22 lab=gate}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1560 0 0 0 {name=CC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 1560 30 0 1 {name=l26 lab=vss}
T {about 1 pF, dominant pole of the vcm loop} 1600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l27 lab=ref}
C {lab_pin.sym} 1840 30 0 1 {name=l28 lab=sense}
C {lab_pin.sym} 1800 0 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 1840 0 0 1 {name=l30 lab=vss}
T {follower keeps the sense node low impedance} 1860 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R1 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 1 {name=l31 lab=sense}
C {lab_pin.sym} 0 250 0 1 {name=l32 lab=r1}
T {8 x 150k, same segment as the bias resistor} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 220 0 0 {name=R2 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 190 0 1 {name=l33 lab=r1}
C {lab_pin.sym} 260 250 0 1 {name=l34 lab=r2}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=R3 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 190 0 1 {name=l35 lab=r2}
C {lab_pin.sym} 520 250 0 1 {name=l36 lab=r3}
C {sg13g2_pr/rppd.sym} 780 220 0 0 {name=R4 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 190 0 1 {name=l37 lab=r3}
C {lab_pin.sym} 780 250 0 1 {name=l38 lab=r4}
C {sg13g2_pr/rppd.sym} 1040 220 0 0 {name=R5 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 190 0 1 {name=l39 lab=r4}
C {lab_pin.sym} 1040 250 0 1 {name=l40 lab=r5}
C {sg13g2_pr/rppd.sym} 1300 220 0 0 {name=R6 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 190 0 1 {name=l41 lab=r5}
C {lab_pin.sym} 1300 250 0 1 {name=l42 lab=r6}
C {sg13g2_pr/rppd.sym} 1560 220 0 0 {name=R7 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 190 0 1 {name=l43 lab=r6}
C {lab_pin.sym} 1560 250 0 1 {name=l44 lab=r7}
C {sg13g2_pr/rppd.sym} 1820 220 0 0 {name=R8 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 190 0 1 {name=l45 lab=r7}
C {lab_pin.sym} 1820 250 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MR l=25u w=32u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l48 lab=ref}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=ref}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=vdd}
T {64 fingers of the unit, 1 uA} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=MU1 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 280 470 0 1 {name=l52 lab=n0}
C {lab_pin.sym} 240 440 0 0 {name=l53 lab=ref}
C {lab_pin.sym} 280 440 0 1 {name=l54 lab=vdd}
T {unit 16 nA, strong inversion} 300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=MU2 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 540 470 0 1 {name=l56 lab=n1}
C {lab_pin.sym} 500 440 0 0 {name=l57 lab=ref}
C {lab_pin.sym} 540 440 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 440 0 0 {name=MU3 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 800 470 0 1 {name=l60 lab=n1}
C {lab_pin.sym} 760 440 0 0 {name=l61 lab=ref}
C {lab_pin.sym} 800 440 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=MU4 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1060 470 0 1 {name=l64 lab=n2}
C {lab_pin.sym} 1020 440 0 0 {name=l65 lab=ref}
C {lab_pin.sym} 1060 440 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=MU5 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1320 470 0 1 {name=l68 lab=n2}
C {lab_pin.sym} 1280 440 0 0 {name=l69 lab=ref}
C {lab_pin.sym} 1320 440 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 440 0 0 {name=MU6 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1580 470 0 1 {name=l72 lab=n2}
C {lab_pin.sym} 1540 440 0 0 {name=l73 lab=ref}
C {lab_pin.sym} 1580 440 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 440 0 0 {name=MU7 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1840 470 0 1 {name=l76 lab=n2}
C {lab_pin.sym} 1800 440 0 0 {name=l77 lab=ref}
C {lab_pin.sym} 1840 440 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MU8 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l80 lab=n3}
C {lab_pin.sym} -20 660 0 0 {name=l81 lab=ref}
C {lab_pin.sym} 20 660 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 660 0 0 {name=MU9 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 280 690 0 1 {name=l84 lab=n3}
C {lab_pin.sym} 240 660 0 0 {name=l85 lab=ref}
C {lab_pin.sym} 280 660 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 660 0 0 {name=MU10 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 540 690 0 1 {name=l88 lab=n3}
C {lab_pin.sym} 500 660 0 0 {name=l89 lab=ref}
C {lab_pin.sym} 540 660 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 660 0 0 {name=MU11 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 800 690 0 1 {name=l92 lab=n3}
C {lab_pin.sym} 760 660 0 0 {name=l93 lab=ref}
C {lab_pin.sym} 800 660 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 660 0 0 {name=MU12 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1060 690 0 1 {name=l96 lab=n3}
C {lab_pin.sym} 1020 660 0 0 {name=l97 lab=ref}
C {lab_pin.sym} 1060 660 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 660 0 0 {name=MU13 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1320 690 0 1 {name=l100 lab=n3}
C {lab_pin.sym} 1280 660 0 0 {name=l101 lab=ref}
C {lab_pin.sym} 1320 660 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 660 0 0 {name=MU14 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 630 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1580 690 0 1 {name=l104 lab=n3}
C {lab_pin.sym} 1540 660 0 0 {name=l105 lab=ref}
C {lab_pin.sym} 1580 660 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 660 0 0 {name=MU15 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 630 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1840 690 0 1 {name=l108 lab=n3}
C {lab_pin.sym} 1800 660 0 0 {name=l109 lab=ref}
C {lab_pin.sym} 1840 660 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MU16 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l112 lab=n4}
C {lab_pin.sym} -20 880 0 0 {name=l113 lab=ref}
C {lab_pin.sym} 20 880 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 880 0 0 {name=MU17 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 280 910 0 1 {name=l116 lab=n4}
C {lab_pin.sym} 240 880 0 0 {name=l117 lab=ref}
C {lab_pin.sym} 280 880 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=MU18 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 540 910 0 1 {name=l120 lab=n4}
C {lab_pin.sym} 500 880 0 0 {name=l121 lab=ref}
C {lab_pin.sym} 540 880 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 880 0 0 {name=MU19 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 800 910 0 1 {name=l124 lab=n4}
C {lab_pin.sym} 760 880 0 0 {name=l125 lab=ref}
C {lab_pin.sym} 800 880 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 880 0 0 {name=MU20 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1060 910 0 1 {name=l128 lab=n4}
C {lab_pin.sym} 1020 880 0 0 {name=l129 lab=ref}
C {lab_pin.sym} 1060 880 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=MU21 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1320 910 0 1 {name=l132 lab=n4}
C {lab_pin.sym} 1280 880 0 0 {name=l133 lab=ref}
C {lab_pin.sym} 1320 880 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 880 0 0 {name=MU22 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1580 910 0 1 {name=l136 lab=n4}
C {lab_pin.sym} 1540 880 0 0 {name=l137 lab=ref}
C {lab_pin.sym} 1580 880 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 880 0 0 {name=MU23 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 850 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1840 910 0 1 {name=l140 lab=n4}
C {lab_pin.sym} 1800 880 0 0 {name=l141 lab=ref}
C {lab_pin.sym} 1840 880 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MU24 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l144 lab=n4}
C {lab_pin.sym} -20 1100 0 0 {name=l145 lab=ref}
C {lab_pin.sym} 20 1100 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1100 0 0 {name=MU25 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 280 1130 0 1 {name=l148 lab=n4}
C {lab_pin.sym} 240 1100 0 0 {name=l149 lab=ref}
C {lab_pin.sym} 280 1100 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1100 0 0 {name=MU26 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 540 1130 0 1 {name=l152 lab=n4}
C {lab_pin.sym} 500 1100 0 0 {name=l153 lab=ref}
C {lab_pin.sym} 540 1100 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1100 0 0 {name=MU27 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 800 1130 0 1 {name=l156 lab=n4}
C {lab_pin.sym} 760 1100 0 0 {name=l157 lab=ref}
C {lab_pin.sym} 800 1100 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1100 0 0 {name=MU28 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1060 1130 0 1 {name=l160 lab=n4}
C {lab_pin.sym} 1020 1100 0 0 {name=l161 lab=ref}
C {lab_pin.sym} 1060 1100 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1100 0 0 {name=MU29 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1320 1130 0 1 {name=l164 lab=n4}
C {lab_pin.sym} 1280 1100 0 0 {name=l165 lab=ref}
C {lab_pin.sym} 1320 1100 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1100 0 0 {name=MU30 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1580 1130 0 1 {name=l168 lab=n4}
C {lab_pin.sym} 1540 1100 0 0 {name=l169 lab=ref}
C {lab_pin.sym} 1580 1100 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1100 0 0 {name=MU31 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1840 1130 0 1 {name=l172 lab=n4}
C {lab_pin.sym} 1800 1100 0 0 {name=l173 lab=ref}
C {lab_pin.sym} 1840 1100 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MU32 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 20 1350 0 1 {name=l176 lab=n5}
C {lab_pin.sym} -20 1320 0 0 {name=l177 lab=ref}
C {lab_pin.sym} 20 1320 0 1 {name=l178 lab=vdd}
T {always on into outa, with MU33 and MU34} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1320 0 0 {name=MSA0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l179 lab=n0}
C {lab_pin.sym} 280 1350 0 1 {name=l180 lab=outa}
C {lab_pin.sym} 240 1320 0 0 {name=l181 lab=b0n}
C {lab_pin.sym} 280 1320 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1320 0 0 {name=MSB0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l183 lab=n0}
C {lab_pin.sym} 540 1350 0 1 {name=l184 lab=outb}
C {lab_pin.sym} 500 1320 0 0 {name=l185 lab=b0}
C {lab_pin.sym} 540 1320 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1320 0 0 {name=MSA1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1290 0 1 {name=l187 lab=n1}
C {lab_pin.sym} 800 1350 0 1 {name=l188 lab=outa}
C {lab_pin.sym} 760 1320 0 0 {name=l189 lab=b1n}
C {lab_pin.sym} 800 1320 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1320 0 0 {name=MSB1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=l191 lab=n1}
C {lab_pin.sym} 1060 1350 0 1 {name=l192 lab=outb}
C {lab_pin.sym} 1020 1320 0 0 {name=l193 lab=b1}
C {lab_pin.sym} 1060 1320 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1320 0 0 {name=MSA2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1290 0 1 {name=l195 lab=n2}
C {lab_pin.sym} 1320 1350 0 1 {name=l196 lab=outa}
C {lab_pin.sym} 1280 1320 0 0 {name=l197 lab=b2n}
C {lab_pin.sym} 1320 1320 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1320 0 0 {name=MSB2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1290 0 1 {name=l199 lab=n2}
C {lab_pin.sym} 1580 1350 0 1 {name=l200 lab=outb}
C {lab_pin.sym} 1540 1320 0 0 {name=l201 lab=b2}
C {lab_pin.sym} 1580 1320 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1320 0 0 {name=MSA3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1290 0 1 {name=l203 lab=n3}
C {lab_pin.sym} 1840 1350 0 1 {name=l204 lab=outa}
C {lab_pin.sym} 1800 1320 0 0 {name=l205 lab=b3n}
C {lab_pin.sym} 1840 1320 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MSB3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l207 lab=n3}
C {lab_pin.sym} 20 1570 0 1 {name=l208 lab=outb}
C {lab_pin.sym} -20 1540 0 0 {name=l209 lab=b3}
C {lab_pin.sym} 20 1540 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1540 0 0 {name=MSA4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1510 0 1 {name=l211 lab=n4}
C {lab_pin.sym} 280 1570 0 1 {name=l212 lab=outa}
C {lab_pin.sym} 240 1540 0 0 {name=l213 lab=b4n}
C {lab_pin.sym} 280 1540 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1540 0 0 {name=MSB4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 1 {name=l215 lab=n4}
C {lab_pin.sym} 540 1570 0 1 {name=l216 lab=outb}
C {lab_pin.sym} 500 1540 0 0 {name=l217 lab=b4}
C {lab_pin.sym} 540 1540 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1540 0 0 {name=MSX l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1510 0 1 {name=l219 lab=n5}
C {lab_pin.sym} 800 1570 0 1 {name=l220 lab=outa}
C {lab_pin.sym} 760 1540 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 800 1540 0 1 {name=l222 lab=vdd}
T {matches the switch drop of the steered units} 820 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MU33 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 20 1790 0 1 {name=l301 lab=n6}
C {lab_pin.sym} -20 1760 0 0 {name=l302 lab=ref}
C {lab_pin.sym} 20 1760 0 1 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1760 0 0 {name=MU34 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l304 lab=vdd}
C {lab_pin.sym} 280 1790 0 1 {name=l305 lab=n6}
C {lab_pin.sym} 240 1760 0 0 {name=l306 lab=ref}
C {lab_pin.sym} 280 1760 0 1 {name=l307 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1760 0 0 {name=MSY l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l308 lab=n6}
C {lab_pin.sym} 540 1790 0 1 {name=l309 lab=outa}
C {lab_pin.sym} 500 1760 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 540 1760 0 1 {name=l311 lab=vdd}
T {Code 16 leaves four units more in outa than in outb, about +1.6 mV at the output, to centre the range on the CDS switch-charge offset.} 0 1860 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=ibtrim}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=b2}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=b3}
C {ipin.sym} -400 20 0 0 {name=p9 lab=b4}
C {ipin.sym} -400 60 0 0 {name=p10 lab=b0n}
C {ipin.sym} -400 100 0 0 {name=p11 lab=b1n}
C {ipin.sym} -400 140 0 0 {name=p12 lab=b2n}
C {ipin.sym} -400 180 0 0 {name=p13 lab=b3n}
C {ipin.sym} -400 220 0 0 {name=p14 lab=b4n}
C {opin.sym} -400 260 0 0 {name=p15 lab=outa}
C {opin.sym} -400 300 0 0 {name=p16 lab=outb}
