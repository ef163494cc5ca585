v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} -60 -170 0 0 0.4 0.4 {}
T {weak pull-up, about 0.3 uA in four long devices} 170 -12 0 0 0.25 0.25 {}
T {core copy, holds start low once running} 0 532 0 0 0.25 0.25 {}
T {kick, off in normal operation} 0 722 0 0 0.25 0.25 {}
T {BETA MULTIPLIER} 620 -170 0 0 0.4 0.4 {}
T {1 uA units, L=8u for rout} 680 72 0 0 0.25 0.25 {}
T {L=10.2u trims the core to 1 uA with 150k} 680 262 0 0 0.25 0.25 {}
T {K = 4 as four units} 680 452 0 0 0.25 0.25 {}
T {150k, the same segment as the trim resistor} 680 642 0 0 0.25 0.25 {}
T {CURRENT OUTPUTS} 1440 -170 0 0 0.4 0.4 {}
T {ib_load, five units of the 1 uA core, 5 uA} 1500 72 0 0 0.25 0.25 {}
T {ib_cds, five units, 5 uA} 1500 262 0 0 0.25 0.25 {}
T {ib_buf, four units, 4 uA} 1500 452 0 0 0.25 0.25 {}
T {ib_trim, one unit, 1 uA} 1500 642 0 0 0.25 0.25 {}
T {SLEEP} 300 -170 0 0 0.4 0.4 {}
T {opens the start-up stack} 370 -12 0 0 0.25 0.25 {}
T {holds start low, so the kick stays off} 370 182 0 0 0.25 0.25 {}
T {holds ng at vss} 370 372 0 0 0.25 0.25 {}
T {holds pg at vdd} 370 562 0 0 0.25 0.25 {}
T {hold the block inputs at vss, so that no mirror gate decays slowly} 1500 722 0 0 0.25 0.25 {}
N 60 -50 60 0 {}
N 60 30 60 70 {}
N 60 130 60 170 {}
N 60 100 110 100 {}
N 60 230 60 270 {}
N 60 200 110 200 {}
N 60 330 60 350 {}
N 60 300 110 300 {}
N 50 410 50 430 {}
N 50 460 50 510 {}
N 70 600 70 620 {}
N 70 680 70 700 {}
N 70 650 120 650 {}
N 730 -50 730 0 {}
N 730 30 730 50 {}
N 730 -50 880 -50 {}
N 880 -50 880 0 {}
N 880 30 880 40 {}
N 880 40 880 50 {}
N 840 0 840 40 {}
N 840 40 880 40 {}
N 700 150 700 160 {}
N 700 140 700 150 {}
N 660 150 660 190 {}
N 660 150 700 150 {}
N 700 190 700 240 {}
N 730 330 730 350 {}
N 730 410 730 430 {}
N 730 380 780 380 {}
N 730 330 910 330 {}
N 730 430 910 430 {}
N 910 330 910 350 {}
N 910 410 910 430 {}
N 910 380 960 380 {}
N 910 330 1090 330 {}
N 910 430 1090 430 {}
N 1090 330 1090 350 {}
N 1090 410 1090 430 {}
N 1090 380 1140 380 {}
N 1090 330 1270 330 {}
N 1090 430 1270 430 {}
N 1270 330 1270 350 {}
N 1270 410 1270 430 {}
N 1270 380 1320 380 {}
N 680 520 680 540 {}
N 680 600 680 620 {}
N 1550 -50 1550 0 {}
N 1550 30 1550 50 {}
N 1550 -50 1730 -50 {}
N 1550 50 1730 50 {}
N 1730 -50 1730 0 {}
N 1730 30 1730 50 {}
N 1730 -50 1910 -50 {}
N 1730 50 1910 50 {}
N 1910 -50 1910 0 {}
N 1910 30 1910 50 {}
N 1910 -50 2090 -50 {}
N 1910 50 2090 50 {}
N 2090 -50 2090 0 {}
N 2090 30 2090 50 {}
N 2090 -50 2270 -50 {}
N 2090 50 2270 50 {}
N 2270 -50 2270 0 {}
N 2270 30 2270 50 {}
N 1550 140 1550 190 {}
N 1550 220 1550 240 {}
N 1550 140 1730 140 {}
N 1550 240 1730 240 {}
N 1730 140 1730 190 {}
N 1730 220 1730 240 {}
N 1730 140 1910 140 {}
N 1730 240 1910 240 {}
N 1910 140 1910 190 {}
N 1910 220 1910 240 {}
N 1910 140 2090 140 {}
N 1910 240 2090 240 {}
N 2090 140 2090 190 {}
N 2090 220 2090 240 {}
N 2090 140 2270 140 {}
N 2090 240 2270 240 {}
N 2270 140 2270 190 {}
N 2270 220 2270 240 {}
N 1550 330 1550 380 {}
N 1550 410 1550 430 {}
N 1550 330 1730 330 {}
N 1550 430 1730 430 {}
N 1730 330 1730 380 {}
N 1730 410 1730 430 {}
N 1730 330 1910 330 {}
N 1730 430 1910 430 {}
N 1910 330 1910 380 {}
N 1910 410 1910 430 {}
N 1910 330 2090 330 {}
N 1910 430 2090 430 {}
N 2090 330 2090 380 {}
N 2090 410 2090 430 {}
N 1550 520 1550 570 {}
N 1550 600 1550 620 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 190 0 0 {name=MN1 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 710 380 0 0 {name=MN2 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 890 380 0 0 {name=MN3 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 380 0 0 {name=MN4 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 380 0 0 {name=MN5 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 680 570 0 0 {name=R1 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 0 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 0 0 0 {name=MP2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=MS1 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 100 0 0 {name=MS2 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 200 0 0 {name=MS3 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 300 0 0 {name=MS4 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 30 460 0 0 {name=MS5 l=10.2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 650 0 0 {name=MS6 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1530 0 0 0 {name=MP3 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1710 0 0 0 {name=MP4 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890 0 0 0 {name=MP5 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2070 0 0 0 {name=MP6 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 0 0 0 {name=MP7 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1530 190 0 0 {name=MP8 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1710 190 0 0 {name=MP9 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890 190 0 0 {name=MP10 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2070 190 0 0 {name=MP11 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 190 0 0 {name=MP12 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1530 380 0 0 {name=MP13 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1710 380 0 0 {name=MP14 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890 380 0 0 {name=MP15 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2070 380 0 0 {name=MP16 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1530 570 0 0 {name=MP17 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 60 -50 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 60 50 0 1 {name=l3 lab=st1}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 110 100 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 60 150 0 1 {name=l6 lab=st2}
C {lab_pin.sym} 20 200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 110 200 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 60 250 0 1 {name=l9 lab=st3}
C {lab_pin.sym} 20 300 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 110 300 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 60 350 0 1 {name=l12 lab=st4}
C {lab_pin.sym} 10 460 0 0 {name=l13 lab=ng}
C {lab_pin.sym} 50 410 0 1 {name=l14 lab=start}
C {lab_pin.sym} 50 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 30 650 0 0 {name=l16 lab=start}
C {lab_pin.sym} 120 650 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 70 600 0 1 {name=l18 lab=pg}
C {lab_pin.sym} 70 700 0 1 {name=l19 lab=ng}
C {lab_pin.sym} 690 0 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 730 50 0 1 {name=l21 lab=ng}
C {lab_pin.sym} 880 -50 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 880 50 0 1 {name=l23 lab=pg}
C {lab_pin.sym} 700 140 0 1 {name=l24 lab=ng}
C {lab_pin.sym} 700 240 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 690 380 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 780 380 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 870 380 0 0 {name=l28 lab=ng}
C {lab_pin.sym} 960 380 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1050 380 0 0 {name=l30 lab=ng}
C {lab_pin.sym} 1140 380 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1230 380 0 0 {name=l32 lab=ng}
C {lab_pin.sym} 1320 380 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1270 330 0 1 {name=l34 lab=pg}
C {lab_pin.sym} 1270 430 0 1 {name=l35 lab=rs}
C {lab_pin.sym} 680 520 0 1 {name=l36 lab=rs}
C {lab_pin.sym} 680 620 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1510 0 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 1690 0 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 1870 0 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 2050 0 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 2230 0 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 2270 -50 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2270 50 0 1 {name=l44 lab=ib_load}
C {lab_pin.sym} 1510 190 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 1690 190 0 0 {name=l46 lab=pg}
C {lab_pin.sym} 1870 190 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 2050 190 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 2230 190 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 2270 140 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2270 240 0 1 {name=l51 lab=ib_cds}
C {lab_pin.sym} 1510 380 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 1690 380 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 1870 380 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 2050 380 0 0 {name=l55 lab=pg}
C {lab_pin.sym} 2090 330 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2090 430 0 1 {name=l57 lab=ib_buf}
C {lab_pin.sym} 1510 570 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 1550 520 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1550 620 0 1 {name=l60 lab=ib_trim}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_load}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_cds}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_buf}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_trim}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=MSLS l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l200 lab=st4}
C {lab_pin.sym} 300 0 0 0 {name=l201 lab=sleep}
C {lab_pin.sym} 340 30 0 1 {name=l202 lab=start}
C {lab_pin.sym} 340 0 0 1 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 190 0 0 {name=MSLK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 160 0 1 {name=l210 lab=start}
C {lab_pin.sym} 300 190 0 0 {name=l211 lab=sleep}
C {lab_pin.sym} 340 220 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 340 190 0 1 {name=l213 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 380 0 0 {name=MSLN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 350 0 1 {name=l220 lab=ng}
C {lab_pin.sym} 300 380 0 0 {name=l221 lab=sleep}
C {lab_pin.sym} 340 410 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 340 380 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 570 0 0 {name=MSLP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 540 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 300 570 0 0 {name=l231 lab=sleep_n}
C {lab_pin.sym} 340 600 0 1 {name=l232 lab=pg}
C {lab_pin.sym} 340 570 0 1 {name=l233 lab=vdd}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sleep}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sleep_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 800 0 0 {name=MSLL l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 770 0 1 {name=l240 lab=ib_load}
C {lab_pin.sym} 1500 800 0 0 {name=l241 lab=sleep}
C {lab_pin.sym} 1540 830 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1540 800 0 1 {name=l243 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 800 0 0 {name=MSLC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l250 lab=ib_cds}
C {lab_pin.sym} 1680 800 0 0 {name=l251 lab=sleep}
C {lab_pin.sym} 1720 830 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 1720 800 0 1 {name=l253 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 800 0 0 {name=MSLB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l260 lab=ib_buf}
C {lab_pin.sym} 1860 800 0 0 {name=l261 lab=sleep}
C {lab_pin.sym} 1900 830 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 1900 800 0 1 {name=l263 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 800 0 0 {name=MSLT l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 770 0 1 {name=l270 lab=ib_trim}
C {lab_pin.sym} 2040 800 0 0 {name=l271 lab=sleep}
C {lab_pin.sym} 2080 830 0 1 {name=l272 lab=vss}
C {lab_pin.sym} 2080 800 0 1 {name=l273 lab=vss}
