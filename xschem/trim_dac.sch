v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE LOOP} -60 -170 0 0 0.4 0.4 {}
T {1 uA from bias_gen, copied into the amplifier tail} 0 72 0 0 0.25 0.25 {}
T {weak inversion, keeps the tail above 0.4 V} 0 262 0 0 0.25 0.25 {}
T {mirror load, L=4u for gain and matching} 0 452 0 0 0.25 0.25 {}
T {about 1 pF, dominant pole of the vcm loop} 0 642 0 0 0.25 0.25 {}
T {follower keeps the sense node low impedance} 0 832 0 0 0.25 0.25 {}
T {TRIM RESISTOR} 470 -170 0 0 0.4 0.4 {}
T {8 x 150k, the same segment as the bias resistor} 940 -12 0 0 0.25 0.25 {}
T {UNIT CURRENTS} 1390 -170 0 0 0.4 0.4 {}
T {64 fingers of the unit, 1 uA} 1450 72 0 0 0.25 0.25 {}
T {bit 0, one unit of 16 nA, L=25u for strong inversion} 1450 262 0 0 0.25 0.25 {}
T {bit 1, two units} 1450 452 0 0 0.25 0.25 {}
T {bit 2, four units} 1450 642 0 0 0.25 0.25 {}
T {bit 3, eight units} 1450 832 0 0 0.25 0.25 {}
T {bit 4, sixteen units} 1450 1182 0 0 0.25 0.25 {}
T {always on into outa through MSX} 1450 1372 0 0 0.25 0.25 {}
T {always on into outa through MSY} 1450 1562 0 0 0.25 0.25 {}
T {STEERING} 3010 -170 0 0 0.4 0.4 {}
T {1u/1u switches steer each bit to outa or outb} 3070 262 0 0 0.25 0.25 {}
T {matches the switch drop of the steered units} 3070 1372 0 0 0.25 0.25 {}
T {the same for MU33 and MU34} 3070 1562 0 0 0.25 0.25 {}
T {Code 16 leaves four units more in outa than in outb, about +1.6 mV at the output, to centre the range on the CDS switch-charge offset.} -60 -260 0 0 0.3 0.3 {}
T {SLEEP} 3500 -170 0 0 0.4 0.4 {}
T {pulls the loop output low, so no current flows in the string} 3570 72 0 0 0.25 0.25 {}
T {holds the unit gate at vdd, so the units stop at once} 3570 262 0 0 0.25 0.25 {}
N 20 -40 20 -30 {}
N 20 -50 20 -40 {}
N -20 -40 -20 0 {}
N -20 -40 20 -40 {}
N 20 0 20 50 {}
N 20 50 230 50 {}
N 230 -50 230 -30 {}
N 230 0 230 50 {}
N 60 140 60 160 {}
N 60 220 60 240 {}
N 60 190 110 190 {}
N 60 240 260 240 {}
N 260 140 260 160 {}
N 260 220 260 240 {}
N 260 190 310 190 {}
N 20 330 20 380 {}
N 20 410 20 420 {}
N 20 420 20 430 {}
N -20 380 -20 420 {}
N -20 420 20 420 {}
N 20 330 230 330 {}
N 230 330 230 380 {}
N 230 410 230 430 {}
N 300 520 300 540 {}
N 300 600 300 620 {}
N 70 710 70 730 {}
N 70 790 70 810 {}
N 70 760 120 760 {}
N 530 -50 530 -30 {}
N 530 30 530 70 {}
N 530 130 530 170 {}
N 530 230 530 270 {}
N 530 330 530 370 {}
N 530 430 530 470 {}
N 530 530 530 570 {}
N 530 630 530 670 {}
N 530 730 530 750 {}
N 1470 -50 1470 0 {}
N 1470 30 1470 40 {}
N 1470 40 1470 50 {}
N 1430 0 1430 40 {}
N 1430 40 1470 40 {}
N 1510 140 1510 190 {}
N 1510 220 1510 240 {}
N 1510 330 1510 380 {}
N 1510 410 1510 430 {}
N 1510 330 1700 330 {}
N 1510 430 1700 430 {}
N 1700 330 1700 380 {}
N 1700 410 1700 430 {}
N 1510 520 1510 570 {}
N 1510 600 1510 620 {}
N 1510 520 1700 520 {}
N 1510 620 1700 620 {}
N 1700 520 1700 570 {}
N 1700 600 1700 620 {}
N 1700 520 1890 520 {}
N 1700 620 1890 620 {}
N 1890 520 1890 570 {}
N 1890 600 1890 620 {}
N 1890 520 2080 520 {}
N 1890 620 2080 620 {}
N 2080 520 2080 570 {}
N 2080 600 2080 620 {}
N 1510 710 1510 760 {}
N 1510 790 1510 810 {}
N 1510 710 1700 710 {}
N 1510 810 1700 810 {}
N 1700 710 1700 760 {}
N 1700 790 1700 810 {}
N 1700 710 1890 710 {}
N 1700 810 1890 810 {}
N 1890 710 1890 760 {}
N 1890 790 1890 810 {}
N 1890 710 2080 710 {}
N 1890 810 2080 810 {}
N 2080 710 2080 760 {}
N 2080 790 2080 810 {}
N 2080 710 2270 710 {}
N 2080 810 2270 810 {}
N 2270 710 2270 760 {}
N 2270 790 2270 810 {}
N 2270 710 2460 710 {}
N 2270 810 2460 810 {}
N 2460 710 2460 760 {}
N 2460 790 2460 810 {}
N 2460 710 2650 710 {}
N 2460 810 2650 810 {}
N 2650 710 2650 760 {}
N 2650 790 2650 810 {}
N 2650 710 2840 710 {}
N 2650 810 2840 810 {}
N 2840 710 2840 760 {}
N 2840 790 2840 810 {}
N 1510 900 1510 950 {}
N 1510 980 1510 1000 {}
N 1510 900 1700 900 {}
N 1510 1000 1700 1000 {}
N 1700 900 1700 950 {}
N 1700 980 1700 1000 {}
N 1700 900 1890 900 {}
N 1700 1000 1890 1000 {}
N 1890 900 1890 950 {}
N 1890 980 1890 1000 {}
N 1890 900 2080 900 {}
N 1890 1000 2080 1000 {}
N 2080 900 2080 950 {}
N 2080 980 2080 1000 {}
N 2080 900 2270 900 {}
N 2080 1000 2270 1000 {}
N 2270 900 2270 950 {}
N 2270 980 2270 1000 {}
N 2270 900 2460 900 {}
N 2270 1000 2460 1000 {}
N 2460 900 2460 950 {}
N 2460 980 2460 1000 {}
N 2460 900 2650 900 {}
N 2460 1000 2650 1000 {}
N 2650 900 2650 950 {}
N 2650 980 2650 1000 {}
N 2650 900 2840 900 {}
N 2650 1000 2840 1000 {}
N 2840 900 2840 950 {}
N 2840 980 2840 1000 {}
N 1510 1060 1510 1110 {}
N 1510 1140 1510 1160 {}
N 1510 1060 1700 1060 {}
N 1510 1160 1700 1160 {}
N 1700 1060 1700 1110 {}
N 1700 1140 1700 1160 {}
N 1700 1060 1890 1060 {}
N 1700 1160 1890 1160 {}
N 1890 1060 1890 1110 {}
N 1890 1140 1890 1160 {}
N 1890 1060 2080 1060 {}
N 1890 1160 2080 1160 {}
N 2080 1060 2080 1110 {}
N 2080 1140 2080 1160 {}
N 2080 1060 2270 1060 {}
N 2080 1160 2270 1160 {}
N 2270 1060 2270 1110 {}
N 2270 1140 2270 1160 {}
N 2270 1060 2460 1060 {}
N 2270 1160 2460 1160 {}
N 2460 1060 2460 1110 {}
N 2460 1140 2460 1160 {}
N 2460 1060 2650 1060 {}
N 2460 1160 2650 1160 {}
N 2650 1060 2650 1110 {}
N 2650 1140 2650 1160 {}
N 2650 1060 2840 1060 {}
N 2650 1160 2840 1160 {}
N 2840 1060 2840 1110 {}
N 2840 1140 2840 1160 {}
N 1510 1250 1510 1300 {}
N 1510 1330 1510 1350 {}
N 1510 1440 1510 1490 {}
N 1510 1520 1510 1540 {}
N 1510 1440 1700 1440 {}
N 1510 1540 1700 1540 {}
N 1700 1440 1700 1490 {}
N 1700 1520 1700 1540 {}
N 3130 140 3130 160 {}
N 3130 220 3130 240 {}
N 3130 190 3180 190 {}
N 3130 140 3310 140 {}
N 3310 140 3310 160 {}
N 3310 220 3310 240 {}
N 3310 190 3360 190 {}
N 3130 330 3130 350 {}
N 3130 410 3130 430 {}
N 3130 380 3180 380 {}
N 3130 330 3310 330 {}
N 3310 330 3310 350 {}
N 3310 410 3310 430 {}
N 3310 380 3360 380 {}
N 3130 520 3130 540 {}
N 3130 600 3130 620 {}
N 3130 570 3180 570 {}
N 3130 520 3310 520 {}
N 3310 520 3310 540 {}
N 3310 600 3310 620 {}
N 3310 570 3360 570 {}
N 3130 710 3130 730 {}
N 3130 790 3130 810 {}
N 3130 760 3180 760 {}
N 3130 710 3310 710 {}
N 3310 710 3310 730 {}
N 3310 790 3310 810 {}
N 3310 760 3360 760 {}
N 3130 900 3130 920 {}
N 3130 980 3130 1000 {}
N 3130 950 3180 950 {}
N 3130 900 3310 900 {}
N 3310 900 3310 920 {}
N 3310 980 3310 1000 {}
N 3310 950 3360 950 {}
N 3130 1250 3130 1270 {}
N 3130 1330 3130 1350 {}
N 3130 1300 3180 1300 {}
N 3130 1440 3130 1460 {}
N 3130 1520 3130 1540 {}
N 3130 1490 3180 1490 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 0 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 190 0 0 {name=MA1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 190 0 0 {name=MA2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 210 380 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 570 0 0 {name=CC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 760 0 0 {name=MF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 530 0 0 0 {name=R1 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 530 100 0 0 {name=R2 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 530 200 0 0 {name=R3 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 530 300 0 0 {name=R4 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 530 400 0 0 {name=R5 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 530 500 0 0 {name=R6 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 530 600 0 0 {name=R7 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 530 700 0 0 {name=R8 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 0 0 0 {name=MR l=25u w=32u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1490 190 0 0 {name=MU1 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1490 380 0 0 {name=MU2 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 380 0 0 {name=MU3 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1490 570 0 0 {name=MU4 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 570 0 0 {name=MU5 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1870 570 0 0 {name=MU6 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 570 0 0 {name=MU7 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1490 760 0 0 {name=MU8 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 760 0 0 {name=MU9 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1870 760 0 0 {name=MU10 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 760 0 0 {name=MU11 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 760 0 0 {name=MU12 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 760 0 0 {name=MU13 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2630 760 0 0 {name=MU14 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 760 0 0 {name=MU15 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1490 950 0 0 {name=MU16 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 950 0 0 {name=MU17 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1870 950 0 0 {name=MU18 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 950 0 0 {name=MU19 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 950 0 0 {name=MU20 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 950 0 0 {name=MU21 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2630 950 0 0 {name=MU22 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 950 0 0 {name=MU23 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1490 1110 0 0 {name=MU24 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1110 0 0 {name=MU25 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1870 1110 0 0 {name=MU26 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 1110 0 0 {name=MU27 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 1110 0 0 {name=MU28 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 1110 0 0 {name=MU29 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2630 1110 0 0 {name=MU30 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 1110 0 0 {name=MU31 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1490 1300 0 0 {name=MU32 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3110 190 0 0 {name=MSA0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3290 190 0 0 {name=MSB0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3110 380 0 0 {name=MSA1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3290 380 0 0 {name=MSB1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3110 570 0 0 {name=MSA2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3290 570 0 0 {name=MSB2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3110 760 0 0 {name=MSA3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3290 760 0 0 {name=MSB3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3110 950 0 0 {name=MSA4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3290 950 0 0 {name=MSB4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3110 1300 0 0 {name=MSX l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1490 1490 0 0 {name=MU33 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1490 0 0 {name=MU34 l=25u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3110 1490 0 0 {name=MSY l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=ibtrim}
C {lab_pin.sym} 190 0 0 0 {name=l2 lab=ibtrim}
C {lab_pin.sym} 230 -50 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 230 50 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 190 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 110 190 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 60 140 0 1 {name=l7 lab=mirror}
C {lab_pin.sym} 220 190 0 0 {name=l8 lab=sense}
C {lab_pin.sym} 310 190 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 260 140 0 1 {name=l10 lab=gate}
C {lab_pin.sym} 260 240 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 430 0 1 {name=l12 lab=mirror}
C {lab_pin.sym} 190 380 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 230 330 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 230 430 0 1 {name=l15 lab=gate}
C {lab_pin.sym} 300 520 0 1 {name=l16 lab=gate}
C {lab_pin.sym} 300 620 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 30 760 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 120 760 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 70 710 0 1 {name=l20 lab=ref}
C {lab_pin.sym} 70 810 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 530 -50 0 1 {name=l22 lab=sense}
C {lab_pin.sym} 530 50 0 1 {name=l23 lab=r1}
C {lab_pin.sym} 530 150 0 1 {name=l24 lab=r2}
C {lab_pin.sym} 530 250 0 1 {name=l25 lab=r3}
C {lab_pin.sym} 530 350 0 1 {name=l26 lab=r4}
C {lab_pin.sym} 530 450 0 1 {name=l27 lab=r5}
C {lab_pin.sym} 530 550 0 1 {name=l28 lab=r6}
C {lab_pin.sym} 530 650 0 1 {name=l29 lab=r7}
C {lab_pin.sym} 530 750 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1470 -50 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1470 50 0 1 {name=l32 lab=ref}
C {lab_pin.sym} 1470 190 0 0 {name=l33 lab=ref}
C {lab_pin.sym} 1510 140 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1510 240 0 1 {name=l35 lab=n0}
C {lab_pin.sym} 1470 380 0 0 {name=l36 lab=ref}
C {lab_pin.sym} 1660 380 0 0 {name=l37 lab=ref}
C {lab_pin.sym} 1700 330 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1700 430 0 1 {name=l39 lab=n1}
C {lab_pin.sym} 1470 570 0 0 {name=l40 lab=ref}
C {lab_pin.sym} 1660 570 0 0 {name=l41 lab=ref}
C {lab_pin.sym} 1850 570 0 0 {name=l42 lab=ref}
C {lab_pin.sym} 2040 570 0 0 {name=l43 lab=ref}
C {lab_pin.sym} 2080 520 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2080 620 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 1470 760 0 0 {name=l46 lab=ref}
C {lab_pin.sym} 1660 760 0 0 {name=l47 lab=ref}
C {lab_pin.sym} 1850 760 0 0 {name=l48 lab=ref}
C {lab_pin.sym} 2040 760 0 0 {name=l49 lab=ref}
C {lab_pin.sym} 2230 760 0 0 {name=l50 lab=ref}
C {lab_pin.sym} 2420 760 0 0 {name=l51 lab=ref}
C {lab_pin.sym} 2610 760 0 0 {name=l52 lab=ref}
C {lab_pin.sym} 2800 760 0 0 {name=l53 lab=ref}
C {lab_pin.sym} 2840 710 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2840 810 0 1 {name=l55 lab=n3}
C {lab_pin.sym} 1470 950 0 0 {name=l56 lab=ref}
C {lab_pin.sym} 1660 950 0 0 {name=l57 lab=ref}
C {lab_pin.sym} 1850 950 0 0 {name=l58 lab=ref}
C {lab_pin.sym} 2040 950 0 0 {name=l59 lab=ref}
C {lab_pin.sym} 2230 950 0 0 {name=l60 lab=ref}
C {lab_pin.sym} 2420 950 0 0 {name=l61 lab=ref}
C {lab_pin.sym} 2610 950 0 0 {name=l62 lab=ref}
C {lab_pin.sym} 2800 950 0 0 {name=l63 lab=ref}
C {lab_pin.sym} 2840 900 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2840 1000 0 1 {name=l65 lab=n4}
C {lab_pin.sym} 1470 1110 0 0 {name=l66 lab=ref}
C {lab_pin.sym} 1660 1110 0 0 {name=l67 lab=ref}
C {lab_pin.sym} 1850 1110 0 0 {name=l68 lab=ref}
C {lab_pin.sym} 2040 1110 0 0 {name=l69 lab=ref}
C {lab_pin.sym} 2230 1110 0 0 {name=l70 lab=ref}
C {lab_pin.sym} 2420 1110 0 0 {name=l71 lab=ref}
C {lab_pin.sym} 2610 1110 0 0 {name=l72 lab=ref}
C {lab_pin.sym} 2800 1110 0 0 {name=l73 lab=ref}
C {lab_pin.sym} 2840 1060 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2840 1160 0 1 {name=l75 lab=n4}
C {lab_pin.sym} 1470 1300 0 0 {name=l76 lab=ref}
C {lab_pin.sym} 1510 1250 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1510 1350 0 1 {name=l78 lab=n5}
C {lab_pin.sym} 1470 1490 0 0 {name=l79 lab=ref}
C {lab_pin.sym} 1660 1490 0 0 {name=l80 lab=ref}
C {lab_pin.sym} 1700 1440 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1700 1540 0 1 {name=l82 lab=n6}
C {lab_pin.sym} 3090 190 0 0 {name=l83 lab=b0n}
C {lab_pin.sym} 3180 190 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 3130 240 0 1 {name=l85 lab=outa}
C {lab_pin.sym} 3270 190 0 0 {name=l86 lab=b0}
C {lab_pin.sym} 3360 190 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3310 140 0 1 {name=l88 lab=n0}
C {lab_pin.sym} 3310 240 0 1 {name=l89 lab=outb}
C {lab_pin.sym} 3090 380 0 0 {name=l90 lab=b1n}
C {lab_pin.sym} 3180 380 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 3130 430 0 1 {name=l92 lab=outa}
C {lab_pin.sym} 3270 380 0 0 {name=l93 lab=b1}
C {lab_pin.sym} 3360 380 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 3310 330 0 1 {name=l95 lab=n1}
C {lab_pin.sym} 3310 430 0 1 {name=l96 lab=outb}
C {lab_pin.sym} 3090 570 0 0 {name=l97 lab=b2n}
C {lab_pin.sym} 3180 570 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 3130 620 0 1 {name=l99 lab=outa}
C {lab_pin.sym} 3270 570 0 0 {name=l100 lab=b2}
C {lab_pin.sym} 3360 570 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 3310 520 0 1 {name=l102 lab=n2}
C {lab_pin.sym} 3310 620 0 1 {name=l103 lab=outb}
C {lab_pin.sym} 3090 760 0 0 {name=l104 lab=b3n}
C {lab_pin.sym} 3180 760 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 3130 810 0 1 {name=l106 lab=outa}
C {lab_pin.sym} 3270 760 0 0 {name=l107 lab=b3}
C {lab_pin.sym} 3360 760 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 3310 710 0 1 {name=l109 lab=n3}
C {lab_pin.sym} 3310 810 0 1 {name=l110 lab=outb}
C {lab_pin.sym} 3090 950 0 0 {name=l111 lab=b4n}
C {lab_pin.sym} 3180 950 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 3130 1000 0 1 {name=l113 lab=outa}
C {lab_pin.sym} 3270 950 0 0 {name=l114 lab=b4}
C {lab_pin.sym} 3360 950 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3310 900 0 1 {name=l116 lab=n4}
C {lab_pin.sym} 3310 1000 0 1 {name=l117 lab=outb}
C {lab_pin.sym} 3090 1300 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 3180 1300 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3130 1250 0 1 {name=l120 lab=n5}
C {lab_pin.sym} 3130 1350 0 1 {name=l121 lab=outa}
C {lab_pin.sym} 3090 1490 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 3180 1490 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 3130 1440 0 1 {name=l124 lab=n6}
C {lab_pin.sym} 3130 1540 0 1 {name=l125 lab=outa}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ibtrim}
C {ipin.sym} -400 160 0 0 {name=p5 lab=b0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=b4}
C {ipin.sym} -400 360 0 0 {name=p10 lab=b0n}
C {ipin.sym} -400 400 0 0 {name=p11 lab=b1n}
C {ipin.sym} -400 440 0 0 {name=p12 lab=b2n}
C {ipin.sym} -400 480 0 0 {name=p13 lab=b3n}
C {ipin.sym} -400 520 0 0 {name=p14 lab=b4n}
C {opin.sym} -400 560 0 0 {name=p15 lab=outa}
C {opin.sym} -400 600 0 0 {name=p16 lab=outb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 0 0 0 {name=MSL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 -30 0 1 {name=l900 lab=gate}
C {lab_pin.sym} 3500 0 0 0 {name=l901 lab=sleep}
C {lab_pin.sym} 3540 30 0 1 {name=l902 lab=vss}
C {lab_pin.sym} 3540 0 0 1 {name=l903 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 190 0 0 {name=MSLR l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 160 0 1 {name=l910 lab=vdd}
C {lab_pin.sym} 3500 190 0 0 {name=l911 lab=sleep_n}
C {lab_pin.sym} 3540 220 0 1 {name=l912 lab=ref}
C {lab_pin.sym} 3540 190 0 1 {name=l913 lab=vdd}
C {ipin.sym} -400 640 0 0 {name=p17 lab=sleep}
C {ipin.sym} -400 680 0 0 {name=p18 lab=sleep_n}
