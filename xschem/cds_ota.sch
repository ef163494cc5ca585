v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/generate/cds_ota.py. Edit the script, not this file.} -300 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MR1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {5 uA in, two units, W/L 20 for a low vdsat} 240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MR2 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 480 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MBP1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=pbias_low}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MBP2 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=pbias_low}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1000 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1000 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 0 0 0 {name=MBC l=3u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 1260 30 0 1 {name=l19 lab=pbias_low}
C {lab_pin.sym} 1260 0 0 1 {name=l20 lab=vss}
T {holds MBP at the sink vds, so the tail tracks the sinks} 1280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MD1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=pbias}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vdd}
T {four units, so the tail steps by 1.25 uA} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 0 0 0 {name=MD2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1740 0 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1780 30 0 1 {name=l27 lab=pbias}
C {lab_pin.sym} 1780 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 0 0 0 {name=MD3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2000 0 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 2040 30 0 1 {name=l31 lab=pbias}
C {lab_pin.sym} 2040 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MD4 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 220 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 220 250 0 1 {name=l35 lab=pbias}
C {lab_pin.sym} 220 220 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 220 0 0 {name=MB3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 190 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 440 220 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 480 250 0 1 {name=l39 lab=vcn}
C {lab_pin.sym} 480 220 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=MCN l=5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l41 lab=vcn}
C {lab_pin.sym} 700 220 0 0 {name=l42 lab=vcn_low}
C {lab_pin.sym} 740 250 0 1 {name=l43 lab=vcn_low}
C {lab_pin.sym} 740 220 0 1 {name=l44 lab=vcn}
T {PMOS diode, its vgs less the cascode vgs keeps fold near 0.25 V at every corner} 760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 220 0 0 {name=MTN l=3u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 190 0 1 {name=l45 lab=vcn_low}
C {lab_pin.sym} 960 220 0 0 {name=l46 lab=vcn}
C {lab_pin.sym} 1000 250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1000 220 0 1 {name=l48 lab=vss}
T {deep triode, adds about 15 mV} 1020 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 220 0 0 {name=MB4 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 1 {name=l49 lab=vcp}
C {lab_pin.sym} 1220 220 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 1260 250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1260 220 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 220 0 0 {name=MCP l=1u w=170u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l53 lab=vcp_high}
C {lab_pin.sym} 1480 220 0 0 {name=l54 lab=vcp_high}
C {lab_pin.sym} 1520 250 0 1 {name=l55 lab=vcp}
C {lab_pin.sym} 1520 220 0 1 {name=l56 lab=vss}
T {NMOS diode, the same for the top} 1540 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 220 0 0 {name=MTP l=3u w=56u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 190 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1740 220 0 0 {name=l58 lab=vcp}
C {lab_pin.sym} 1780 250 0 1 {name=l59 lab=vcp_high}
C {lab_pin.sym} 1780 220 0 1 {name=l60 lab=vdd}
T {deep triode, trims the top node by a few mV} 1800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 220 0 0 {name=MT1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 190 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2000 220 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 2040 250 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 2040 220 0 1 {name=l64 lab=vdd}
T {tail 22.5 uA against 12.5 uA of sinks, 1.25 uA left in each fold branch} 2060 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 440 0 0 {name=MT2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 180 440 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 220 470 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 220 440 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 440 0 0 {name=MT3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 410 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 440 440 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 480 470 0 1 {name=l71 lab=tail}
C {lab_pin.sym} 480 440 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 440 0 0 {name=MT4 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 700 440 0 0 {name=l74 lab=pbias}
C {lab_pin.sym} 740 470 0 1 {name=l75 lab=tail}
C {lab_pin.sym} 740 440 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 440 0 0 {name=MT5 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 410 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 960 440 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} 1000 470 0 1 {name=l79 lab=tail}
C {lab_pin.sym} 1000 440 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 440 0 0 {name=MT6 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 410 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 440 0 0 {name=l82 lab=pbias}
C {lab_pin.sym} 1260 470 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 1260 440 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 440 0 0 {name=MT7 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1480 440 0 0 {name=l86 lab=pbias}
C {lab_pin.sym} 1520 470 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 1520 440 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 440 0 0 {name=MT8 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 410 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1740 440 0 0 {name=l90 lab=pbias}
C {lab_pin.sym} 1780 470 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 1780 440 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 440 0 0 {name=MT9 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 410 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2000 440 0 0 {name=l94 lab=pbias}
C {lab_pin.sym} 2040 470 0 1 {name=l95 lab=tail}
C {lab_pin.sym} 2040 440 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 660 0 0 {name=MT10 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 180 660 0 0 {name=l98 lab=pbias}
C {lab_pin.sym} 220 690 0 1 {name=l99 lab=tail}
C {lab_pin.sym} 220 660 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 660 0 0 {name=MT11 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 630 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 440 660 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} 480 690 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 480 660 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 660 0 0 {name=MT12 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 700 660 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 740 690 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 740 660 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 660 0 0 {name=MT13 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 630 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 960 660 0 0 {name=l110 lab=pbias}
C {lab_pin.sym} 1000 690 0 1 {name=l111 lab=tail}
C {lab_pin.sym} 1000 660 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 660 0 0 {name=MT14 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 630 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1220 660 0 0 {name=l114 lab=pbias}
C {lab_pin.sym} 1260 690 0 1 {name=l115 lab=tail}
C {lab_pin.sym} 1260 660 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 660 0 0 {name=MT15 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1480 660 0 0 {name=l118 lab=pbias}
C {lab_pin.sym} 1520 690 0 1 {name=l119 lab=tail}
C {lab_pin.sym} 1520 660 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 660 0 0 {name=MT16 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 630 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1740 660 0 0 {name=l122 lab=pbias}
C {lab_pin.sym} 1780 690 0 1 {name=l123 lab=tail}
C {lab_pin.sym} 1780 660 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 660 0 0 {name=MT17 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 630 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2000 660 0 0 {name=l126 lab=pbias}
C {lab_pin.sym} 2040 690 0 1 {name=l127 lab=tail}
C {lab_pin.sym} 2040 660 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 880 0 0 {name=MT18 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 180 880 0 0 {name=l130 lab=pbias}
C {lab_pin.sym} 220 910 0 1 {name=l131 lab=tail}
C {lab_pin.sym} 220 880 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 880 0 0 {name=MP1 l=1u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 850 0 1 {name=l133 lab=tail}
C {lab_pin.sym} 440 880 0 0 {name=l134 lab=inp}
C {lab_pin.sym} 480 910 0 1 {name=l135 lab=fold_left}
C {lab_pin.sym} 480 880 0 1 {name=l136 lab=vdd}
T {weak inversion for gm} 500 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 880 0 0 {name=MP2 l=1u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l137 lab=tail}
C {lab_pin.sym} 700 880 0 0 {name=l138 lab=inn}
C {lab_pin.sym} 740 910 0 1 {name=l139 lab=fold_right}
C {lab_pin.sym} 740 880 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 880 0 0 {name=MSL1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 850 0 1 {name=l141 lab=fold_left}
C {lab_pin.sym} 960 880 0 0 {name=l142 lab=ibias}
C {lab_pin.sym} 1000 910 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1000 880 0 1 {name=l144 lab=vss}
T {sink units, L=2u keeps the fold pole high, five set the slew current} 1020 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 880 0 0 {name=MSL2 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 850 0 1 {name=l145 lab=fold_left}
C {lab_pin.sym} 1220 880 0 0 {name=l146 lab=ibias}
C {lab_pin.sym} 1260 910 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1260 880 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 880 0 0 {name=MSL3 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=l149 lab=fold_left}
C {lab_pin.sym} 1480 880 0 0 {name=l150 lab=ibias}
C {lab_pin.sym} 1520 910 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1520 880 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 880 0 0 {name=MSL4 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 850 0 1 {name=l153 lab=fold_left}
C {lab_pin.sym} 1740 880 0 0 {name=l154 lab=ibias}
C {lab_pin.sym} 1780 910 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1780 880 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 880 0 0 {name=MSL5 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 850 0 1 {name=l157 lab=fold_left}
C {lab_pin.sym} 2000 880 0 0 {name=l158 lab=ibias}
C {lab_pin.sym} 2040 910 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2040 880 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1100 0 0 {name=MSR1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l161 lab=fold_right}
C {lab_pin.sym} 180 1100 0 0 {name=l162 lab=ibias}
C {lab_pin.sym} 220 1130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1100 0 0 {name=MSR2 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1070 0 1 {name=l165 lab=fold_right}
C {lab_pin.sym} 440 1100 0 0 {name=l166 lab=ibias}
C {lab_pin.sym} 480 1130 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 480 1100 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1100 0 0 {name=MSR3 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l169 lab=fold_right}
C {lab_pin.sym} 700 1100 0 0 {name=l170 lab=ibias}
C {lab_pin.sym} 740 1130 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 740 1100 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1100 0 0 {name=MSR4 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 1 {name=l173 lab=fold_right}
C {lab_pin.sym} 960 1100 0 0 {name=l174 lab=ibias}
C {lab_pin.sym} 1000 1130 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1000 1100 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1100 0 0 {name=MSR5 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 1 {name=l177 lab=fold_right}
C {lab_pin.sym} 1220 1100 0 0 {name=l178 lab=ibias}
C {lab_pin.sym} 1260 1130 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1260 1100 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=MKL l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l181 lab=fold_left}
C {lab_pin.sym} 1480 1100 0 0 {name=l182 lab=fold_left}
C {lab_pin.sym} 1520 1130 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1520 1100 0 1 {name=l184 lab=vss}
T {off at 0.25 V, takes the tail excess in a slew so the far side of the pair stays off} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1100 0 0 {name=MKR l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 1 {name=l185 lab=fold_right}
C {lab_pin.sym} 1740 1100 0 0 {name=l186 lab=fold_right}
C {lab_pin.sym} 1780 1130 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1780 1100 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1100 0 0 {name=MNC1 l=3u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1070 0 1 {name=l189 lab=mirror}
C {lab_pin.sym} 2000 1100 0 0 {name=l190 lab=vcn}
C {lab_pin.sym} 2040 1130 0 1 {name=l191 lab=fold_left}
C {lab_pin.sym} 2040 1100 0 1 {name=l192 lab=vss}
T {low fold current keeps impact ionisation small at 2.5 V out} 2060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1320 0 0 {name=MNC2 l=3u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 1 {name=l193 lab=out}
C {lab_pin.sym} 180 1320 0 0 {name=l194 lab=vcn}
C {lab_pin.sym} 220 1350 0 1 {name=l195 lab=fold_right}
C {lab_pin.sym} 220 1320 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1320 0 0 {name=MPC1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1290 0 1 {name=l197 lab=top_left}
C {lab_pin.sym} 440 1320 0 0 {name=l198 lab=vcp}
C {lab_pin.sym} 480 1350 0 1 {name=l199 lab=mirror}
C {lab_pin.sym} 480 1320 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1320 0 0 {name=MPC2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l201 lab=top_right}
C {lab_pin.sym} 700 1320 0 0 {name=l202 lab=vcp}
C {lab_pin.sym} 740 1350 0 1 {name=l203 lab=out}
C {lab_pin.sym} 740 1320 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1320 0 0 {name=MUL1 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1290 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 960 1320 0 0 {name=l206 lab=mirror}
C {lab_pin.sym} 1000 1350 0 1 {name=l207 lab=top_left}
C {lab_pin.sym} 1000 1320 0 1 {name=l208 lab=vdd}
T {short for the mirror pole} 1020 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1320 0 0 {name=MUL2 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1290 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1220 1320 0 0 {name=l210 lab=mirror}
C {lab_pin.sym} 1260 1350 0 1 {name=l211 lab=top_left}
C {lab_pin.sym} 1260 1320 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1320 0 0 {name=MUR1 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1480 1320 0 0 {name=l214 lab=mirror}
C {lab_pin.sym} 1520 1350 0 1 {name=l215 lab=top_right}
C {lab_pin.sym} 1520 1320 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1320 0 0 {name=MUR2 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1290 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 1740 1320 0 0 {name=l218 lab=mirror}
C {lab_pin.sym} 1780 1350 0 1 {name=l219 lab=top_right}
C {lab_pin.sym} 1780 1320 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2020 1320 0 0 {name=CC1 model=cap_cmim w=38u l=38u m=1 spiceprefix=X}
C {lab_pin.sym} 2020 1290 0 1 {name=l221 lab=out}
C {lab_pin.sym} 2020 1350 0 1 {name=l222 lab=vss}
T {2.2 pF keeps 58 deg in phi1 at fast} 2060 1260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -40 0 0 {name=p5 lab=out}
C {iopin.sym} -300 0 0 0 {name=p6 lab=ibias}
