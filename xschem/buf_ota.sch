v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate/buf_ota.py. Edit the script, not this file.} -600 -560 0 0 0.3 0.3 {}
T {BIAS} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {diode for the 4 uA from bias_gen} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MFP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=biasp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MFC l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vbp2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {feed branches at half the unit current} 480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MFA l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vpab}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MPB l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=biasp}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=biasp}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MFN l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=biasp}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vbn2}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MFB l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=biasp}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=vnab}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 0 0 0 {name=MBN2 l=4u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=vbn2}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=vbn2}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
T {splits the headroom between mirror and cascode at slow and at ff 3.0 V} 1780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MBP2 l=4u w=1.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l34 lab=vbp2}
C {lab_pin.sym} 2100 30 0 1 {name=l35 lab=vbp2}
C {lab_pin.sym} 2100 0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2340 0 0 0 {name=CBN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 -30 0 1 {name=l37 lab=vbn2}
C {lab_pin.sym} 2340 30 0 1 {name=l38 lab=vss}
T {decouples the cascode bias} 2300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CBP model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l39 lab=vbp2}
C {lab_pin.sym} 2600 30 0 1 {name=l40 lab=vdd}
T {TAILS} 0 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MTN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=tailn}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vss}
T {tails are unit copies of the diode, 4 Ib main and 3 Ib dummy} -40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MTN2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l45 lab=tailn}
C {lab_pin.sym} 240 400 0 0 {name=l46 lab=ibias}
C {lab_pin.sym} 280 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 400 0 0 {name=MTN3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l49 lab=tailn}
C {lab_pin.sym} 500 400 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 540 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 540 400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 400 0 0 {name=MTN4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l53 lab=tailn}
C {lab_pin.sym} 760 400 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 800 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 800 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 400 0 0 {name=MTND1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 370 0 1 {name=l57 lab=taild}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 1060 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1060 400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=MTND2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l61 lab=taild}
C {lab_pin.sym} 1280 400 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 1320 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 400 0 0 {name=MTND3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 1 {name=l65 lab=taild}
C {lab_pin.sym} 1540 400 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1580 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1580 400 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 400 0 0 {name=MTP1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1800 400 0 0 {name=l70 lab=biasp}
C {lab_pin.sym} 1840 430 0 1 {name=l71 lab=tailp}
C {lab_pin.sym} 1840 400 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 400 0 0 {name=MTP2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2060 400 0 0 {name=l74 lab=biasp}
C {lab_pin.sym} 2100 430 0 1 {name=l75 lab=tailp}
C {lab_pin.sym} 2100 400 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 400 0 0 {name=MTP3 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 370 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2320 400 0 0 {name=l78 lab=biasp}
C {lab_pin.sym} 2360 430 0 1 {name=l79 lab=tailp}
C {lab_pin.sym} 2360 400 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 400 0 0 {name=MTP4 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2580 400 0 0 {name=l82 lab=biasp}
C {lab_pin.sym} 2620 430 0 1 {name=l83 lab=tailp}
C {lab_pin.sym} 2620 400 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 400 0 0 {name=MTPD1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 370 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2840 400 0 0 {name=l86 lab=biasp}
C {lab_pin.sym} 2880 430 0 1 {name=l87 lab=tailpd}
C {lab_pin.sym} 2880 400 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 400 0 0 {name=MTPD2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 370 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3100 400 0 0 {name=l90 lab=biasp}
C {lab_pin.sym} 3140 430 0 1 {name=l91 lab=tailpd}
C {lab_pin.sym} 3140 400 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3380 400 0 0 {name=MTPD3 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 370 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3360 400 0 0 {name=l94 lab=biasp}
C {lab_pin.sym} 3400 430 0 1 {name=l95 lab=tailpd}
C {lab_pin.sym} 3400 400 0 1 {name=l96 lab=vdd}
T {INPUT PAIRS} 0 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN1 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=fta}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=tailn}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vss}
T {long for matching, W/L keeps Ib in strong inversion} -40 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MN2 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l101 lab=ftb}
C {lab_pin.sym} 240 800 0 0 {name=l102 lab=inp}
C {lab_pin.sym} 280 830 0 1 {name=l103 lab=tailn}
C {lab_pin.sym} 280 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 800 0 0 {name=MP1 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l105 lab=tailp}
C {lab_pin.sym} 500 800 0 0 {name=l106 lab=inn}
C {lab_pin.sym} 540 830 0 1 {name=l107 lab=trima}
C {lab_pin.sym} 540 800 0 1 {name=l108 lab=tailp}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 800 0 0 {name=MP2 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l109 lab=tailp}
C {lab_pin.sym} 760 800 0 0 {name=l110 lab=inp}
C {lab_pin.sym} 800 830 0 1 {name=l111 lab=trimb}
C {lab_pin.sym} 800 800 0 1 {name=l112 lab=tailp}
T {DUMMY PAIRS} 0 1080 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MND1 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l113 lab=tailp}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=inn}
C {lab_pin.sym} 20 1230 0 1 {name=l115 lab=taild}
C {lab_pin.sym} 20 1200 0 1 {name=l116 lab=vss}
T {dummy drains tied, three units match the main current density} -40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1200 0 0 {name=MND2 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l117 lab=tailp}
C {lab_pin.sym} 240 1200 0 0 {name=l118 lab=inp}
C {lab_pin.sym} 280 1230 0 1 {name=l119 lab=taild}
C {lab_pin.sym} 280 1200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1200 0 0 {name=MPD1 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l121 lab=tailpd}
C {lab_pin.sym} 500 1200 0 0 {name=l122 lab=inn}
C {lab_pin.sym} 540 1230 0 1 {name=l123 lab=tailn}
C {lab_pin.sym} 540 1200 0 1 {name=l124 lab=tailpd}
T {PMOS dummy feeds 3 Ib into the NMOS main tail} 480 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1200 0 0 {name=MPD2 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l125 lab=tailpd}
C {lab_pin.sym} 760 1200 0 0 {name=l126 lab=inp}
C {lab_pin.sym} 800 1230 0 1 {name=l127 lab=tailn}
C {lab_pin.sym} 800 1200 0 1 {name=l128 lab=tailpd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=MND3 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l129 lab=tailp}
C {lab_pin.sym} 1020 1200 0 0 {name=l130 lab=inn}
C {lab_pin.sym} 1060 1230 0 1 {name=l131 lab=taild}
C {lab_pin.sym} 1060 1200 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1200 0 0 {name=MND4 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l133 lab=tailp}
C {lab_pin.sym} 1280 1200 0 0 {name=l134 lab=inp}
C {lab_pin.sym} 1320 1230 0 1 {name=l135 lab=taild}
C {lab_pin.sym} 1320 1200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1200 0 0 {name=MPD3 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l137 lab=tailpd}
C {lab_pin.sym} 1540 1200 0 0 {name=l138 lab=inn}
C {lab_pin.sym} 1580 1230 0 1 {name=l139 lab=tailn}
C {lab_pin.sym} 1580 1200 0 1 {name=l140 lab=tailpd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1200 0 0 {name=MPD4 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1170 0 1 {name=l141 lab=tailpd}
C {lab_pin.sym} 1800 1200 0 0 {name=l142 lab=inp}
C {lab_pin.sym} 1840 1230 0 1 {name=l143 lab=tailn}
C {lab_pin.sym} 1840 1200 0 1 {name=l144 lab=tailpd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1200 0 0 {name=MND5 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l145 lab=tailp}
C {lab_pin.sym} 2060 1200 0 0 {name=l146 lab=inn}
C {lab_pin.sym} 2100 1230 0 1 {name=l147 lab=taild}
C {lab_pin.sym} 2100 1200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1200 0 0 {name=MND6 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1170 0 1 {name=l149 lab=tailp}
C {lab_pin.sym} 2320 1200 0 0 {name=l150 lab=inp}
C {lab_pin.sym} 2360 1230 0 1 {name=l151 lab=taild}
C {lab_pin.sym} 2360 1200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1200 0 0 {name=MPD5 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l153 lab=tailpd}
C {lab_pin.sym} 2580 1200 0 0 {name=l154 lab=inn}
C {lab_pin.sym} 2620 1230 0 1 {name=l155 lab=tailn}
C {lab_pin.sym} 2620 1200 0 1 {name=l156 lab=tailpd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 1200 0 0 {name=MPD6 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1170 0 1 {name=l157 lab=tailpd}
C {lab_pin.sym} 2840 1200 0 0 {name=l158 lab=inp}
C {lab_pin.sym} 2880 1230 0 1 {name=l159 lab=tailn}
C {lab_pin.sym} 2880 1200 0 1 {name=l160 lab=tailpd}
T {SUMMING STAGE} 0 1480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MTA1 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l162 lab=biasp}
C {lab_pin.sym} 20 1630 0 1 {name=l163 lab=fta}
C {lab_pin.sym} 20 1600 0 1 {name=l164 lab=vdd}
T {five units a side at Ib, 2000 um2 for matching} -40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1600 0 0 {name=MTA2 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 240 1600 0 0 {name=l166 lab=biasp}
C {lab_pin.sym} 280 1630 0 1 {name=l167 lab=fta}
C {lab_pin.sym} 280 1600 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1600 0 0 {name=MTA3 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 500 1600 0 0 {name=l170 lab=biasp}
C {lab_pin.sym} 540 1630 0 1 {name=l171 lab=fta}
C {lab_pin.sym} 540 1600 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1600 0 0 {name=MTA4 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 760 1600 0 0 {name=l174 lab=biasp}
C {lab_pin.sym} 800 1630 0 1 {name=l175 lab=fta}
C {lab_pin.sym} 800 1600 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1600 0 0 {name=MTA5 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l178 lab=biasp}
C {lab_pin.sym} 1060 1630 0 1 {name=l179 lab=fta}
C {lab_pin.sym} 1060 1600 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1600 0 0 {name=MTB1 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1280 1600 0 0 {name=l182 lab=biasp}
C {lab_pin.sym} 1320 1630 0 1 {name=l183 lab=ftb}
C {lab_pin.sym} 1320 1600 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1600 0 0 {name=MTB2 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1540 1600 0 0 {name=l186 lab=biasp}
C {lab_pin.sym} 1580 1630 0 1 {name=l187 lab=ftb}
C {lab_pin.sym} 1580 1600 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1600 0 0 {name=MTB3 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1800 1600 0 0 {name=l190 lab=biasp}
C {lab_pin.sym} 1840 1630 0 1 {name=l191 lab=ftb}
C {lab_pin.sym} 1840 1600 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1600 0 0 {name=MTB4 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2060 1600 0 0 {name=l194 lab=biasp}
C {lab_pin.sym} 2100 1630 0 1 {name=l195 lab=ftb}
C {lab_pin.sym} 2100 1600 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1600 0 0 {name=MTB5 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1570 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 2320 1600 0 0 {name=l198 lab=biasp}
C {lab_pin.sym} 2360 1630 0 1 {name=l199 lab=ftb}
C {lab_pin.sym} 2360 1600 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1600 0 0 {name=MBA1 l=10u w=70u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l201 lab=trima}
C {lab_pin.sym} 2580 1600 0 0 {name=l202 lab=ya}
C {lab_pin.sym} 2620 1630 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 2620 1600 0 1 {name=l204 lab=vss}
T {two halves of 700 um2 a side for matching} 2560 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 1600 0 0 {name=MBB1 l=10u w=70u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1570 0 1 {name=l205 lab=trimb}
C {lab_pin.sym} 2840 1600 0 0 {name=l206 lab=ya}
C {lab_pin.sym} 2880 1630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2880 1600 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1600 0 0 {name=MBA2 l=10u w=70u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 1570 0 1 {name=l209 lab=trima}
C {lab_pin.sym} 3100 1600 0 0 {name=l210 lab=ya}
C {lab_pin.sym} 3140 1630 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 3140 1600 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 1600 0 0 {name=MBB2 l=10u w=70u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 1570 0 1 {name=l213 lab=trimb}
C {lab_pin.sym} 3360 1600 0 0 {name=l214 lab=ya}
C {lab_pin.sym} 3400 1630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 3400 1600 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 1600 0 0 {name=MCNA l=1u w=150u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 1570 0 1 {name=l217 lab=ya}
C {lab_pin.sym} 3620 1600 0 0 {name=l218 lab=vbn2}
C {lab_pin.sym} 3660 1630 0 1 {name=l219 lab=trima}
C {lab_pin.sym} 3660 1600 0 1 {name=l220 lab=vss}
T {wide for a low vdsat, yb sets the headroom at fast} 3600 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 1600 0 0 {name=MCNB l=1u w=150u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1570 0 1 {name=l221 lab=yb}
C {lab_pin.sym} 3880 1600 0 0 {name=l222 lab=vbn2}
C {lab_pin.sym} 3920 1630 0 1 {name=l223 lab=trimb}
C {lab_pin.sym} 3920 1600 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 1600 0 0 {name=MCPA l=1u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 1570 0 1 {name=l225 lab=fta}
C {lab_pin.sym} 4140 1600 0 0 {name=l226 lab=vbp2}
C {lab_pin.sym} 4180 1630 0 1 {name=l227 lab=xa}
C {lab_pin.sym} 4180 1600 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 1600 0 0 {name=MCPB l=1u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 1570 0 1 {name=l229 lab=ftb}
C {lab_pin.sym} 4400 1600 0 0 {name=l230 lab=vbp2}
C {lab_pin.sym} 4440 1630 0 1 {name=l231 lab=xb}
C {lab_pin.sym} 4440 1600 0 1 {name=l232 lab=vdd}
T {CLASS-AB CONTROL} 0 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MFSP l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l233 lab=xa}
C {lab_pin.sym} -20 2000 0 0 {name=l234 lab=vpab}
C {lab_pin.sym} 20 2030 0 1 {name=l235 lab=ya}
C {lab_pin.sym} 20 2000 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2000 0 0 {name=MFSN l=1u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 1 {name=l237 lab=xa}
C {lab_pin.sym} 240 2000 0 0 {name=l238 lab=vnab}
C {lab_pin.sym} 280 2030 0 1 {name=l239 lab=ya}
C {lab_pin.sym} 280 2000 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2000 0 0 {name=MABP l=1u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l241 lab=xb}
C {lab_pin.sym} 500 2000 0 0 {name=l242 lab=vpab}
C {lab_pin.sym} 540 2030 0 1 {name=l243 lab=yb}
C {lab_pin.sym} 540 2000 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2000 0 0 {name=MABN l=1u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l245 lab=xb}
C {lab_pin.sym} 760 2000 0 0 {name=l246 lab=vnab}
C {lab_pin.sym} 800 2030 0 1 {name=l247 lab=yb}
C {lab_pin.sym} 800 2000 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2000 0 0 {name=MRP1 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 1020 2000 0 0 {name=l250 lab=rp}
C {lab_pin.sym} 1060 2030 0 1 {name=l251 lab=rp}
C {lab_pin.sym} 1060 2000 0 1 {name=l252 lab=vdd}
T {replicas at 2 uA of the output and class-AB devices set the quiescent current} 1000 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2000 0 0 {name=MRP2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 1 {name=l253 lab=rp}
C {lab_pin.sym} 1280 2000 0 0 {name=l254 lab=vpab}
C {lab_pin.sym} 1320 2030 0 1 {name=l255 lab=vpab}
C {lab_pin.sym} 1320 2000 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2000 0 0 {name=MRN1 l=1u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1970 0 1 {name=l257 lab=rn}
C {lab_pin.sym} 1540 2000 0 0 {name=l258 lab=rn}
C {lab_pin.sym} 1580 2030 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1580 2000 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2000 0 0 {name=MRN2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1970 0 1 {name=l261 lab=vnab}
C {lab_pin.sym} 1800 2000 0 0 {name=l262 lab=vnab}
C {lab_pin.sym} 1840 2030 0 1 {name=l263 lab=rn}
C {lab_pin.sym} 1840 2000 0 1 {name=l264 lab=vss}
T {OUTPUT} 0 2280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MOP l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l266 lab=xb}
C {lab_pin.sym} 20 2430 0 1 {name=l267 lab=out}
C {lab_pin.sym} 20 2400 0 1 {name=l268 lab=vdd}
T {wide so that out reaches 0.3 V from either rail} -40 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2400 0 0 {name=MON l=1u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l269 lab=out}
C {lab_pin.sym} 240 2400 0 0 {name=l270 lab=yb}
C {lab_pin.sym} 280 2430 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 280 2400 0 1 {name=l272 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 2400 0 0 {name=CCA model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l273 lab=ftb}
C {lab_pin.sym} 520 2430 0 1 {name=l274 lab=out}
T {cascoded Miller compensation, about 2 pF each, sets the sampled noise} 480 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 2400 0 0 {name=CCB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2370 0 1 {name=l275 lab=trimb}
C {lab_pin.sym} 780 2430 0 1 {name=l276 lab=out}
T {Current sourced into trima raises out, current sourced into trimb lowers it.} -600 2800 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -240 0 0 {name=p5 lab=out}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=trima}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=trimb}
