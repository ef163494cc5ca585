v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -60 -170 0 0 0.4 0.4 {}
T {5 uA in, two units, W/L 20 for a low vdsat} 0 72 0 0 0.25 0.25 {}
T {copy the 5 uA into the PMOS diodes} 0 262 0 0 0.25 0.25 {}
T {feeds MB3 apart from the cascoded pbias, so vcn has no zero-current state} 400 262 0 0 0.25 0.25 {}
T {MB3 gate, 2.5 uA in two units} 0 852 0 0 0.25 0.25 {}
T {holds MBP at the sink vds, so the tail tracks the sinks} 0 452 0 0 0.25 0.25 {}
T {four units, so the tail steps by 1.25 uA} 0 642 0 0 0.25 0.25 {}
T {CASCODE BIAS} 640 -170 0 0 0.4 0.4 {}
T {one tail unit, 1.25 uA} 880 -12 0 0 0.25 0.25 {}
T {PMOS diode, its vgs less the cascode vgs keeps fold near 0.25 V at every corner} 880 88 0 0 0.25 0.25 {}
T {deep triode, adds about 15 mV} 880 188 0 0 0.25 0.25 {}
T {deep triode, trims the top node by a few mV} 880 348 0 0 0.25 0.25 {}
T {NMOS diode, the same for the top node} 880 448 0 0 0.25 0.25 {}
T {one sink unit, 2.5 uA} 880 548 0 0 0.25 0.25 {}
T {TAIL} 1580 -170 0 0 0.4 0.4 {}
T {18 units, 22.5 uA against 12.5 uA of sinks, 1.25 uA left in each fold
branch} 1640 872 0 0 0.25 0.25 {}
T {INPUT PAIR} 2280 -170 0 0 0.4 0.4 {}
T {weak inversion for gm, larger costs phi1 margin} 2340 72 0 0 0.25 0.25 {}
T {FOLDING STAGE} 2790 -170 0 0 0.4 0.4 {}
T {sink units, L=2u keeps the fold pole high, five set the slew current} 2850 72 0 0 0.25 0.25 {}
T {off at 0.25 V, takes the tail excess in a slew so the far
side of the pair stays off} 2850 422 0 0 0.25 0.25 {}
T {OUTPUT CASCODES AND MIRROR} 3890 -170 0 0 0.4 0.4 {}
T {short for the mirror pole} 3950 72 0 0 0.25 0.25 {}
T {weak inversion at the fold current} 3950 422 0 0 0.25 0.25 {}
T {L of 1.5 um keeps the fold pole clear of the crossover, and the low
fold current keeps impact ionisation small at 2.5 V out} 3950 612 0 0 0.25 0.25 {}
T {COMPENSATION} 4500 -170 0 0 0.4 0.4 {}
T {SLEEP} 5600 -170 0 0 0.4 0.4 {}
T {both PMOS diode gates to vdd, so the tails and MB3 stop at once
once bias_gen holds ibias at vss} 5650 72 0 0 0.25 0.25 {}
T {3.3 pF in six units, as many as cover the sink and mirror rows whole,
which lowers the phi1 crossover} 4560 72 0 0 0.25 0.25 {}
N 20 -40 20 -30 {}
N 20 -50 20 -40 {}
N -20 -40 -20 0 {}
N -20 -40 20 -40 {}
N 20 0 20 50 {}
N 20 -50 170 -50 {}
N 20 50 170 50 {}
N 170 -40 170 -30 {}
N 170 -50 170 -40 {}
N 130 -40 130 0 {}
N 130 -40 170 -40 {}
N 170 0 170 50 {}
N 70 140 70 160 {}
N 70 190 70 240 {}
N 70 140 270 140 {}
N 70 240 270 240 {}
N 270 140 270 160 {}
N 270 190 270 240 {}
N 60 330 60 350 {}
N 60 410 60 430 {}
N 60 380 110 380 {}
N 20 520 20 570 {}
N 20 600 20 610 {}
N 20 610 20 620 {}
N -20 570 -20 610 {}
N -20 610 20 610 {}
N 20 520 170 520 {}
N 20 620 170 620 {}
N 170 520 170 570 {}
N 170 600 170 610 {}
N 170 610 170 620 {}
N 130 570 130 610 {}
N 130 610 170 610 {}
N 170 520 320 520 {}
N 170 620 320 620 {}
N 320 520 320 570 {}
N 320 600 320 610 {}
N 320 610 320 620 {}
N 280 570 280 610 {}
N 280 610 320 610 {}
N 320 520 470 520 {}
N 320 620 470 620 {}
N 470 520 470 570 {}
N 470 600 470 610 {}
N 470 610 470 620 {}
N 430 570 430 610 {}
N 430 610 470 610 {}
N 770 -50 770 0 {}
N 770 30 770 100 {}
N 770 130 770 140 {}
N 770 140 770 170 {}
N 730 100 730 140 {}
N 730 140 770 140 {}
N 770 200 770 250 {}
N 770 310 770 360 {}
N 770 390 770 420 {}
N 770 420 770 430 {}
N 770 490 770 530 {}
N 730 420 730 460 {}
N 730 420 770 420 {}
N 770 460 820 460 {}
N 770 560 770 610 {}
N 1710 -50 1710 0 {}
N 1710 30 1710 50 {}
N 1710 -50 1910 -50 {}
N 1710 50 1910 50 {}
N 1910 -50 1910 0 {}
N 1910 30 1910 50 {}
N 1910 -50 2110 -50 {}
N 1910 50 2110 50 {}
N 2110 -50 2110 0 {}
N 2110 30 2110 50 {}
N 1710 110 1710 160 {}
N 1710 190 1710 210 {}
N 1710 110 1910 110 {}
N 1710 210 1910 210 {}
N 1910 110 1910 160 {}
N 1910 190 1910 210 {}
N 1910 110 2110 110 {}
N 1910 210 2110 210 {}
N 2110 110 2110 160 {}
N 2110 190 2110 210 {}
N 1710 270 1710 320 {}
N 1710 350 1710 370 {}
N 1710 270 1910 270 {}
N 1710 370 1910 370 {}
N 1910 270 1910 320 {}
N 1910 350 1910 370 {}
N 1910 270 2110 270 {}
N 1910 370 2110 370 {}
N 2110 270 2110 320 {}
N 2110 350 2110 370 {}
N 1710 430 1710 480 {}
N 1710 510 1710 530 {}
N 1710 430 1910 430 {}
N 1710 530 1910 530 {}
N 1910 430 1910 480 {}
N 1910 510 1910 530 {}
N 1910 430 2110 430 {}
N 1910 530 2110 530 {}
N 2110 430 2110 480 {}
N 2110 510 2110 530 {}
N 1710 590 1710 640 {}
N 1710 670 1710 690 {}
N 1710 590 1910 590 {}
N 1710 690 1910 690 {}
N 1910 590 1910 640 {}
N 1910 670 1910 690 {}
N 1910 590 2110 590 {}
N 1910 690 2110 690 {}
N 2110 590 2110 640 {}
N 2110 670 2110 690 {}
N 1710 750 1710 800 {}
N 1710 830 1710 850 {}
N 1710 750 1910 750 {}
N 1710 850 1910 850 {}
N 1910 750 1910 800 {}
N 1910 830 1910 850 {}
N 1910 750 2110 750 {}
N 1910 850 2110 850 {}
N 2110 750 2110 800 {}
N 2110 830 2110 850 {}
N 2400 -50 2400 -30 {}
N 2400 30 2400 50 {}
N 2400 0 2450 0 {}
N 2400 -50 2590 -50 {}
N 2590 -50 2590 -30 {}
N 2590 30 2590 50 {}
N 2590 0 2640 0 {}
N 2920 -50 2920 -30 {}
N 2920 0 2920 50 {}
N 2920 -50 3120 -50 {}
N 2920 50 3120 50 {}
N 3120 -50 3120 -30 {}
N 3120 0 3120 50 {}
N 3120 -50 3320 -50 {}
N 3120 50 3320 50 {}
N 3320 -50 3320 -30 {}
N 3320 0 3320 50 {}
N 3320 -50 3520 -50 {}
N 3320 50 3520 50 {}
N 3520 -50 3520 -30 {}
N 3520 0 3520 50 {}
N 3520 -50 3720 -50 {}
N 3520 50 3720 50 {}
N 3720 -50 3720 -30 {}
N 3720 0 3720 50 {}
N 2920 140 2920 160 {}
N 2920 190 2920 240 {}
N 2920 140 3120 140 {}
N 2920 240 3120 240 {}
N 3120 140 3120 160 {}
N 3120 190 3120 240 {}
N 3120 140 3320 140 {}
N 3120 240 3320 240 {}
N 3320 140 3320 160 {}
N 3320 190 3320 240 {}
N 3320 140 3520 140 {}
N 3320 240 3520 240 {}
N 3520 140 3520 160 {}
N 3520 190 3520 240 {}
N 3520 140 3720 140 {}
N 3520 240 3720 240 {}
N 3720 140 3720 160 {}
N 3720 190 3720 240 {}
N 2870 310 2870 320 {}
N 2870 300 2870 310 {}
N 2830 310 2830 350 {}
N 2830 310 2870 310 {}
N 2870 350 2870 400 {}
N 3020 310 3020 320 {}
N 3020 300 3020 310 {}
N 2980 310 2980 350 {}
N 2980 310 3020 310 {}
N 3020 350 3020 400 {}
N 4030 -50 4030 0 {}
N 4030 30 4030 50 {}
N 4030 -50 4240 -50 {}
N 4030 50 4240 50 {}
N 4240 -50 4240 0 {}
N 4240 30 4240 50 {}
N 4030 140 4030 190 {}
N 4030 220 4030 240 {}
N 4030 140 4240 140 {}
N 4030 240 4240 240 {}
N 4240 140 4240 190 {}
N 4240 220 4240 240 {}
N 4010 300 4010 320 {}
N 4010 380 4010 400 {}
N 4010 350 4060 350 {}
N 4200 300 4200 320 {}
N 4200 380 4200 400 {}
N 4200 350 4250 350 {}
N 4010 490 4010 510 {}
N 4010 570 4010 590 {}
N 4010 540 4060 540 {}
N 4200 490 4200 510 {}
N 4200 570 4200 590 {}
N 4200 540 4250 540 {}
N 4860 -50 4860 -30 {}
N 4860 30 4860 50 {}
N 4960 -50 4960 -30 {}
N 4960 30 4960 50 {}
N 5060 -50 5060 -30 {}
N 5060 30 5060 50 {}
N 5160 -50 5160 -30 {}
N 5160 30 5160 50 {}
N 5260 -50 5260 -30 {}
N 5260 30 5260 50 {}
N 5360 -50 5360 -30 {}
N 5360 30 5360 50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 0 0 0 {name=MR2 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 190 0 0 {name=MBP1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 190 0 0 {name=MBP2 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 380 0 0 {name=MBC l=3u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 570 0 0 {name=MD1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 570 0 0 {name=MD2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 570 0 0 {name=MD3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 570 0 0 {name=MD4 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=MB3 l=1u w=4.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 100 0 0 {name=MCN l=5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 200 0 0 {name=MTN l=3u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 560 0 0 {name=MB4 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 460 0 0 {name=MCP l=1u w=170u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 360 0 0 {name=MTP l=3u w=56u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1690 0 0 0 {name=MT1 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890 0 0 0 {name=MT2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2090 0 0 0 {name=MT3 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1690 160 0 0 {name=MT4 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890 160 0 0 {name=MT5 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2090 160 0 0 {name=MT6 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1690 320 0 0 {name=MT7 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890 320 0 0 {name=MT8 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2090 320 0 0 {name=MT9 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1690 480 0 0 {name=MT10 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890 480 0 0 {name=MT11 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2090 480 0 0 {name=MT12 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1690 640 0 0 {name=MT13 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890 640 0 0 {name=MT14 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2090 640 0 0 {name=MT15 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1690 800 0 0 {name=MT16 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1890 800 0 0 {name=MT17 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2090 800 0 0 {name=MT18 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 0 0 0 {name=MP1 l=1u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2570 0 0 0 {name=MP2 l=1u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 0 0 0 {name=MSL1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 0 0 0 {name=MSL2 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=MSL3 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=MSL4 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 0 0 0 {name=MSL5 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 190 0 0 {name=MSR1 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 190 0 0 {name=MSR2 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 190 0 0 {name=MSR3 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 190 0 0 {name=MSR4 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 190 0 0 {name=MSR5 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2850 350 0 0 {name=MKL l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 350 0 0 {name=MKR l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3990 540 0 0 {name=MNC1 l=1.5u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 540 0 0 {name=MNC2 l=1.5u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3990 350 0 0 {name=MPC1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 350 0 0 {name=MPC2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4010 0 0 0 {name=MUL1 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4220 0 0 0 {name=MUL2 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4010 190 0 0 {name=MUR1 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4220 190 0 0 {name=MUR2 l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 190 0 0 {name=MBP3 l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MD5 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 780 0 0 {name=MD6 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 160 0 1 {name=l113 lab=pbias2}
C {lab_pin.sym} 430 190 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 470 220 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 470 190 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 20 810 0 1 {name=l119 lab=pbias2}
C {lab_pin.sym} -20 780 0 0 {name=l120 lab=pbias2}
C {lab_pin.sym} 170 750 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 170 780 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 170 810 0 1 {name=l123 lab=pbias2}
C {lab_pin.sym} 130 780 0 0 {name=l124 lab=pbias2}
C {sg13g2_pr/cap_cmim.sym} 4860 0 0 0 {name=CC1 model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4960 0 0 0 {name=CC2 model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5060 0 0 0 {name=CC3 model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5160 0 0 0 {name=CC4 model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5260 0 0 0 {name=CC5 model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5360 0 0 0 {name=CC6 model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 170 -50 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 170 50 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 30 190 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 230 190 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 270 140 0 1 {name=l5 lab=pbias_low}
C {lab_pin.sym} 270 240 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 380 0 0 {name=l7 lab=vcn}
C {lab_pin.sym} 110 380 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 60 330 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 60 430 0 1 {name=l10 lab=pbias_low}
C {lab_pin.sym} 470 520 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 470 620 0 1 {name=l12 lab=pbias}
C {lab_pin.sym} 730 0 0 0 {name=l13 lab=pbias2}
C {lab_pin.sym} 770 -50 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 770 50 0 1 {name=l15 lab=vcn}
C {lab_pin.sym} 770 150 0 1 {name=l16 lab=vcn_low}
C {lab_pin.sym} 730 200 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 770 250 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 730 360 0 0 {name=l19 lab=vcp}
C {lab_pin.sym} 770 310 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 770 410 0 1 {name=l21 lab=vcp_high}
C {lab_pin.sym} 820 460 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 770 510 0 1 {name=l23 lab=vcp}
C {lab_pin.sym} 730 560 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 770 610 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1670 0 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1870 0 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 2070 0 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 2110 -50 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2110 50 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 1670 160 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 1870 160 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 2070 160 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 2110 110 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2110 210 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1670 320 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 1870 320 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 2070 320 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 2110 270 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2110 370 0 1 {name=l40 lab=tail}
C {lab_pin.sym} 1670 480 0 0 {name=l41 lab=pbias}
C {lab_pin.sym} 1870 480 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 2070 480 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 2110 430 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2110 530 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1670 640 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1870 640 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 2070 640 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} 2110 590 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2110 690 0 1 {name=l50 lab=tail}
C {lab_pin.sym} 1670 800 0 0 {name=l51 lab=pbias}
C {lab_pin.sym} 1870 800 0 0 {name=l52 lab=pbias}
C {lab_pin.sym} 2070 800 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 2110 750 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2110 850 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 2360 0 0 0 {name=l56 lab=inp}
C {lab_pin.sym} 2450 0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2400 50 0 1 {name=l58 lab=fold_left}
C {lab_pin.sym} 2550 0 0 0 {name=l59 lab=inn}
C {lab_pin.sym} 2640 0 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2590 -50 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 2590 50 0 1 {name=l62 lab=fold_right}
C {lab_pin.sym} 2880 0 0 0 {name=l63 lab=ibias}
C {lab_pin.sym} 3080 0 0 0 {name=l64 lab=ibias}
C {lab_pin.sym} 3280 0 0 0 {name=l65 lab=ibias}
C {lab_pin.sym} 3480 0 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 3680 0 0 0 {name=l67 lab=ibias}
C {lab_pin.sym} 3720 -50 0 1 {name=l68 lab=fold_left}
C {lab_pin.sym} 3720 50 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2880 190 0 0 {name=l70 lab=ibias}
C {lab_pin.sym} 3080 190 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 3280 190 0 0 {name=l72 lab=ibias}
C {lab_pin.sym} 3480 190 0 0 {name=l73 lab=ibias}
C {lab_pin.sym} 3680 190 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 3720 140 0 1 {name=l75 lab=fold_right}
C {lab_pin.sym} 3720 240 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2870 300 0 1 {name=l77 lab=fold_left}
C {lab_pin.sym} 2870 400 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l79 lab=fold_right}
C {lab_pin.sym} 3020 400 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 3990 0 0 0 {name=l81 lab=mirror}
C {lab_pin.sym} 4200 0 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} 4240 -50 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 4240 50 0 1 {name=l84 lab=top_left}
C {lab_pin.sym} 3990 190 0 0 {name=l85 lab=mirror}
C {lab_pin.sym} 4200 190 0 0 {name=l86 lab=mirror}
C {lab_pin.sym} 4240 140 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 4240 240 0 1 {name=l88 lab=top_right}
C {lab_pin.sym} 3970 350 0 0 {name=l89 lab=vcp}
C {lab_pin.sym} 4060 350 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 4010 300 0 1 {name=l91 lab=top_left}
C {lab_pin.sym} 4010 400 0 1 {name=l92 lab=mirror}
C {lab_pin.sym} 4160 350 0 0 {name=l93 lab=vcp}
C {lab_pin.sym} 4250 350 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 4200 300 0 1 {name=l95 lab=top_right}
C {lab_pin.sym} 4200 400 0 1 {name=l96 lab=out}
C {lab_pin.sym} 3970 540 0 0 {name=l97 lab=vcn}
C {lab_pin.sym} 4060 540 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 4010 490 0 1 {name=l99 lab=mirror}
C {lab_pin.sym} 4010 590 0 1 {name=l100 lab=fold_left}
C {lab_pin.sym} 4160 540 0 0 {name=l101 lab=vcn}
C {lab_pin.sym} 4250 540 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 4200 490 0 1 {name=l103 lab=out}
C {lab_pin.sym} 4200 590 0 1 {name=l104 lab=fold_right}
C {lab_pin.sym} 4860 -50 0 1 {name=l105 lab=out}
C {lab_pin.sym} 4860 50 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 4960 -50 0 1 {name=l107 lab=out}
C {lab_pin.sym} 4960 50 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 5060 -50 0 1 {name=l109 lab=out}
C {lab_pin.sym} 5060 50 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 5160 -50 0 1 {name=l111 lab=out}
C {lab_pin.sym} 5160 50 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 5260 -50 0 1 {name=l113a lab=out}
C {lab_pin.sym} 5260 50 0 1 {name=l114a lab=vss}
C {lab_pin.sym} 5360 -50 0 1 {name=l115a lab=out}
C {lab_pin.sym} 5360 50 0 1 {name=l116a lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 5620 0 0 0 {name=MSLEEP1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5640 -30 0 1 {name=l980 lab=vdd}
C {lab_pin.sym} 5600 0 0 0 {name=l981 lab=sleep_n}
C {lab_pin.sym} 5640 30 0 1 {name=l982 lab=pbias}
C {lab_pin.sym} 5640 0 0 1 {name=l983 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5620 190 0 0 {name=MSLEEP2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5640 160 0 1 {name=l990 lab=vdd}
C {lab_pin.sym} 5600 190 0 0 {name=l991 lab=sleep_n}
C {lab_pin.sym} 5640 220 0 1 {name=l992 lab=pbias2}
C {lab_pin.sym} 5640 190 0 1 {name=l993 lab=vdd}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sleep_n}
