v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -60 -170 0 0 0.4 0.4 {}
T {diode for the 4 uA Ib from bias_gen} 0 72 0 0 0.25 0.25 {}
T {one unit, Ib into the PMOS diode} 0 262 0 0 0.25 0.25 {}
T {PMOS unit diode at Ib} 0 452 0 0 0.25 0.25 {}
T {4 uA into the vbp2 replica, half width for 2 uA into the vpab
replicas} 0 642 0 0 0.25 0.25 {}
T {4 uA into the vbn2 replica, half width for 2 uA into the vnab
replicas} 0 832 0 0 0.25 0.25 {}
T {CASCODE BIAS} 510 -170 0 0 0.4 0.4 {}
T {cascode replica over rppd, so that vbn2 follows the cascode vgs and
the bias current in the bias resistor's type follows the mirror vdsat.
0.45 um, where the threshold falls about 20 mV more from slow to fast
than at 1 um, which gives the mirror more room at slow and the
cascodes more at ff 3.0 V} 570 292 0 0 0.25 0.25 {}
T {PMOS cascode replica over rppd in the same way, at the cascodes'
1 um, where the split holds MTB at slow and MCPB at fast above
115 mV. Caps of about 1 pF decouple both cascode biases} 570 852 0 0 0.25 0.25 {}
T {TAILS} 1120 -170 0 0 0.4 0.4 {}
T {NMOS main tail, 4 Ib in unit copies of MNB} 1180 72 0 0 0.25 0.25 {}
T {NMOS dummy tail, 3 Ib} 1180 262 0 0 0.25 0.25 {}
T {PMOS main tail, 4 Ib in unit copies of MPB} 1180 452 0 0 0.25 0.25 {}
T {PMOS dummy tail, 3 Ib} 1180 642 0 0 0.25 0.25 {}
T {INPUT PAIRS} 2020 -170 0 0 0.4 0.4 {}
T {long for matching, W/L keeps Ib in strong inversion, width
cut about 20 % against the PMOS pair to flatten Gm at the
top} 2080 72 0 0 0.25 0.25 {}
T {long for matching, strong inversion at Ib, body on its own
tail} 2080 302 0 0 0.25 0.25 {}
T {DUMMY PAIRS} 2620 -170 0 0 0.4 0.4 {}
T {three units a side match the main density, drains tied to
tailp} 2680 392 0 0 0.25 0.25 {}
T {PMOS dummy feeds 3 Ib into the NMOS main tail} 2680 922 0 0 0.25 0.25 {}
T {SUMMING STAGE} 3210 -170 0 0 0.4 0.4 {}
T {five units a side at Ib, 2000 um2 for matching} 3270 72 0 0 0.25 0.25 {}
T {wide for a low vdsat under the top sources} 3270 422 0 0 0.25 0.25 {}
T {wide for a low vdsat, yb sets the headroom at fast} 3270 612 0 0 0.25 0.25 {}
T {two halves of 700 um2 a side for matching} 3270 802 0 0 0.25 0.25 {}
T {CLASS-AB CONTROL} 4310 -170 0 0 0.4 0.4 {}
T {floating source of the A side, biased from vpab and vnab,
the wide MFSP holds xa about 0.1 V below xb} 4370 72 0 0 0.25 0.25 {}
T {class-AB pair, in a translinear loop with the replicas} 4370 282 0 0 0.25 0.25 {}
T {replicas at 2 uA of the output and class-AB devices set the quiescent current} 4500 388 0 0 0.25 0.25 {}
T {OUTPUT} 5190 -170 0 0 0.4 0.4 {}
T {wide so that out reaches 0.3 V from either rail} 5410 -12 0 0 0.25 0.25 {}
T {COMPENSATION} 5860 -170 0 0 0.4 0.4 {}
T {cascoded Miller, about 2 pF each, sets the sampled noise} 5920 72 0 0 0.25 0.25 {}
T {Current sourced into trima raises out, current sourced into trimb lowers it.} -60 -260 0 0 0.3 0.3 {}
T {SLEEP} 6600 -170 0 0 0.4 0.4 {}
T {both output gates to vdd, the PMOS off and the NMOS holding out at vss} 6670 72 0 0 0.25 0.25 {}
T {holds biasp at vdd, so the PMOS sources stop at once instead of decaying with it} 6670 262 0 0 0.25 0.25 {}
N 20 -40 20 -30 {}
N 20 -50 20 -40 {}
N -20 -40 -20 0 {}
N -20 -40 20 -40 {}
N 20 0 20 50 {}
N 70 140 70 160 {}
N 70 190 70 240 {}
N 20 330 20 380 {}
N 20 410 20 420 {}
N 20 420 20 430 {}
N -20 380 -20 420 {}
N -20 420 20 420 {}
N 70 520 70 540 {}
N 70 570 70 620 {}
N 70 620 270 620 {}
N 270 520 270 540 {}
N 270 570 270 620 {}
N 70 710 70 760 {}
N 70 790 70 810 {}
N 70 710 270 710 {}
N 270 710 270 760 {}
N 270 790 270 810 {}
N 690 -50 690 -30 {}
N 690 30 690 50 {}
N 690 -50 810 -50 {}
N 810 -40 810 -30 {}
N 810 -50 810 -40 {}
N 770 -40 770 0 {}
N 770 -40 810 -40 {}
N 810 0 860 0 {}
N 810 30 810 80 {}
N 810 140 810 180 {}
N 810 240 810 260 {}
N 690 710 690 730 {}
N 690 790 690 810 {}
N 810 790 810 800 {}
N 810 800 810 810 {}
N 770 760 770 800 {}
N 770 800 810 800 {}
N 810 760 860 760 {}
N 810 480 810 500 {}
N 810 560 810 600 {}
N 810 660 810 730 {}
N 1250 -50 1250 -30 {}
N 1250 0 1250 50 {}
N 1250 -50 1450 -50 {}
N 1250 50 1450 50 {}
N 1450 -50 1450 -30 {}
N 1450 0 1450 50 {}
N 1450 -50 1650 -50 {}
N 1450 50 1650 50 {}
N 1650 -50 1650 -30 {}
N 1650 0 1650 50 {}
N 1650 -50 1850 -50 {}
N 1650 50 1850 50 {}
N 1850 -50 1850 -30 {}
N 1850 0 1850 50 {}
N 1250 140 1250 160 {}
N 1250 190 1250 240 {}
N 1250 140 1450 140 {}
N 1250 240 1450 240 {}
N 1450 140 1450 160 {}
N 1450 190 1450 240 {}
N 1450 140 1650 140 {}
N 1450 240 1650 240 {}
N 1650 140 1650 160 {}
N 1650 190 1650 240 {}
N 1250 330 1250 380 {}
N 1250 410 1250 430 {}
N 1250 330 1450 330 {}
N 1250 430 1450 430 {}
N 1450 330 1450 380 {}
N 1450 410 1450 430 {}
N 1450 330 1650 330 {}
N 1450 430 1650 430 {}
N 1650 330 1650 380 {}
N 1650 410 1650 430 {}
N 1650 330 1850 330 {}
N 1650 430 1850 430 {}
N 1850 330 1850 380 {}
N 1850 410 1850 430 {}
N 1250 520 1250 570 {}
N 1250 600 1250 620 {}
N 1250 520 1450 520 {}
N 1250 620 1450 620 {}
N 1450 520 1450 570 {}
N 1450 600 1450 620 {}
N 1450 520 1650 520 {}
N 1450 620 1650 620 {}
N 1650 520 1650 570 {}
N 1650 600 1650 620 {}
N 2140 -50 2140 -30 {}
N 2140 30 2140 50 {}
N 2140 0 2190 0 {}
N 2140 50 2330 50 {}
N 2330 -50 2330 -30 {}
N 2330 30 2330 50 {}
N 2330 0 2380 0 {}
N 2140 180 2140 230 {}
N 2140 260 2140 280 {}
N 2140 180 2330 180 {}
N 2330 180 2330 230 {}
N 2330 260 2330 280 {}
N 2740 -50 2740 -30 {}
N 2740 30 2740 50 {}
N 2740 0 2790 0 {}
N 2740 -50 2930 -50 {}
N 2740 50 2930 50 {}
N 2930 -50 2930 -30 {}
N 2930 30 2930 50 {}
N 2930 0 2980 0 {}
N 2740 110 2740 130 {}
N 2740 190 2740 210 {}
N 2740 160 2790 160 {}
N 2740 110 2930 110 {}
N 2740 210 2930 210 {}
N 2930 110 2930 130 {}
N 2930 190 2930 210 {}
N 2930 160 2980 160 {}
N 2740 270 2740 290 {}
N 2740 350 2740 370 {}
N 2740 320 2790 320 {}
N 2740 270 2930 270 {}
N 2740 370 2930 370 {}
N 2930 270 2930 290 {}
N 2930 350 2930 370 {}
N 2930 320 2980 320 {}
N 2740 480 2740 530 {}
N 2740 560 2740 580 {}
N 2740 480 2930 480 {}
N 2740 580 2930 580 {}
N 2930 480 2930 530 {}
N 2930 560 2930 580 {}
N 2740 640 2740 690 {}
N 2740 720 2740 740 {}
N 2740 640 2930 640 {}
N 2740 740 2930 740 {}
N 2930 640 2930 690 {}
N 2930 720 2930 740 {}
N 2740 800 2740 850 {}
N 2740 880 2740 900 {}
N 2740 800 2930 800 {}
N 2740 900 2930 900 {}
N 2930 800 2930 850 {}
N 2930 880 2930 900 {}
N 3340 -50 3340 0 {}
N 3340 30 3340 50 {}
N 3340 -50 3540 -50 {}
N 3340 50 3540 50 {}
N 3540 -50 3540 0 {}
N 3540 30 3540 50 {}
N 3540 -50 3740 -50 {}
N 3540 50 3740 50 {}
N 3740 -50 3740 0 {}
N 3740 30 3740 50 {}
N 3740 -50 3940 -50 {}
N 3740 50 3940 50 {}
N 3940 -50 3940 0 {}
N 3940 30 3940 50 {}
N 3940 -50 4140 -50 {}
N 3940 50 4140 50 {}
N 4140 -50 4140 0 {}
N 4140 30 4140 50 {}
N 3340 140 3340 190 {}
N 3340 220 3340 240 {}
N 3340 140 3540 140 {}
N 3340 240 3540 240 {}
N 3540 140 3540 190 {}
N 3540 220 3540 240 {}
N 3540 140 3740 140 {}
N 3540 240 3740 240 {}
N 3740 140 3740 190 {}
N 3740 220 3740 240 {}
N 3740 140 3940 140 {}
N 3740 240 3940 240 {}
N 3940 140 3940 190 {}
N 3940 220 3940 240 {}
N 3940 140 4140 140 {}
N 3940 240 4140 240 {}
N 4140 140 4140 190 {}
N 4140 220 4140 240 {}
N 3340 300 3340 320 {}
N 3340 380 3340 400 {}
N 3340 350 3390 350 {}
N 3540 300 3540 320 {}
N 3540 380 3540 400 {}
N 3540 350 3590 350 {}
N 3340 490 3340 510 {}
N 3340 570 3340 590 {}
N 3340 540 3390 540 {}
N 3540 490 3540 510 {}
N 3540 570 3540 590 {}
N 3540 540 3590 540 {}
N 3320 680 3320 700 {}
N 3320 730 3320 780 {}
N 3320 680 3500 680 {}
N 3320 780 3500 780 {}
N 3500 680 3500 700 {}
N 3500 730 3500 780 {}
N 3320 870 3320 890 {}
N 3320 920 3320 970 {}
N 3320 870 3500 870 {}
N 3320 970 3500 970 {}
N 3500 870 3500 890 {}
N 3500 920 3500 970 {}
N 4440 -50 4440 -30 {}
N 4440 30 4440 50 {}
N 4440 0 4490 0 {}
N 4440 -50 4640 -50 {}
N 4440 50 4640 50 {}
N 4640 -50 4640 -30 {}
N 4640 30 4640 50 {}
N 4640 0 4690 0 {}
N 4440 160 4440 180 {}
N 4440 240 4440 260 {}
N 4440 210 4490 210 {}
N 4440 160 4640 160 {}
N 4440 260 4640 260 {}
N 4640 160 4640 180 {}
N 4640 240 4640 260 {}
N 4640 210 4690 210 {}
N 4390 350 4390 400 {}
N 4390 430 4390 440 {}
N 4390 440 4390 470 {}
N 4350 400 4350 440 {}
N 4350 440 4390 440 {}
N 4390 530 4390 540 {}
N 4390 540 4390 550 {}
N 4350 500 4350 540 {}
N 4350 540 4390 540 {}
N 4390 500 4440 500 {}
N 4390 620 4390 630 {}
N 4390 610 4390 620 {}
N 4390 690 4390 720 {}
N 4350 620 4350 660 {}
N 4350 620 4390 620 {}
N 4390 660 4440 660 {}
N 4390 720 4390 730 {}
N 4350 720 4350 760 {}
N 4350 720 4390 720 {}
N 4390 760 4390 810 {}
N 5300 -50 5300 0 {}
N 5300 30 5300 70 {}
N 5300 100 5300 150 {}
N 6040 -50 6040 -30 {}
N 6040 30 6040 50 {}
N 6040 50 6260 50 {}
N 6260 -50 6260 -30 {}
N 6260 30 6260 50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 190 0 0 {name=MFP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 570 0 0 {name=MFC l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 570 0 0 {name=MFA l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=MPB l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 50 760 0 0 {name=MFN l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 760 0 0 {name=MFB l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 790 0 0 0 {name=MBN2 l=0.45u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 810 110 0 0 {name=RBN1 w=0.5u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 810 210 0 0 {name=RBN2 w=0.5u l=85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 790 760 0 0 {name=MBP2 l=1u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 810 530 0 0 {name=RBP1 w=0.5u l=83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 810 630 0 0 {name=RBP2 w=0.5u l=83u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 690 0 0 0 {name=CBN model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 690 760 0 0 {name=CBP model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1230 0 0 0 {name=MTN1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 0 0 0 {name=MTN2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 0 0 0 {name=MTN3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 0 0 0 {name=MTN4 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1230 190 0 0 {name=MTND1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 190 0 0 {name=MTND2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 190 0 0 {name=MTND3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 380 0 0 {name=MTP1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 380 0 0 {name=MTP2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630 380 0 0 {name=MTP3 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1830 380 0 0 {name=MTP4 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 570 0 0 {name=MTPD1 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 570 0 0 {name=MTPD2 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1630 570 0 0 {name=MTPD3 l=4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 0 0 0 {name=MN1 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2310 0 0 0 {name=MN2 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 230 0 0 {name=MP1 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2310 230 0 0 {name=MP2 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 0 0 0 {name=MND1 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2910 0 0 0 {name=MND2 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 530 0 0 {name=MPD1 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2910 530 0 0 {name=MPD2 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 160 0 0 {name=MND3 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2910 160 0 0 {name=MND4 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 690 0 0 {name=MPD3 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2910 690 0 0 {name=MPD4 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 320 0 0 {name=MND5 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2910 320 0 0 {name=MND6 l=12u w=15.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 850 0 0 {name=MPD5 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2910 850 0 0 {name=MPD6 l=6u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 0 0 0 {name=MTA1 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 0 0 0 {name=MTA2 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 0 0 0 {name=MTA3 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 0 0 0 {name=MTA4 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 0 0 0 {name=MTA5 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 190 0 0 {name=MTB1 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 190 0 0 {name=MTB2 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3720 190 0 0 {name=MTB3 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 190 0 0 {name=MTB4 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 190 0 0 {name=MTB5 l=10u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 730 0 0 {name=MBA1 l=10u w=70u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 920 0 0 {name=MBB1 l=10u w=70u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 730 0 0 {name=MBA2 l=10u w=70u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 920 0 0 {name=MBB2 l=10u w=70u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 540 0 0 {name=MCNA l=1u w=150u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 540 0 0 {name=MCNB l=1u w=150u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 350 0 0 {name=MCPA l=1u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 350 0 0 {name=MCPB l=1u w=120u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 0 0 0 {name=MFSP l=1u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 0 0 0 {name=MFSN l=1u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 210 0 0 {name=MABP l=1u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 210 0 0 {name=MABN l=1u w=4.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4370 400 0 0 {name=MRP1 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4370 500 0 0 {name=MRP2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4370 760 0 0 {name=MRN1 l=1u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4370 660 0 0 {name=MRN2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 0 0 0 {name=MOP l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 100 0 0 {name=MON l=1u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6040 0 0 0 {name=CCA model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6260 0 0 0 {name=CCB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 50 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 30 190 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 70 140 0 1 {name=l4 lab=biasp}
C {lab_pin.sym} 70 240 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l7 lab=biasp}
C {lab_pin.sym} 30 570 0 0 {name=l8 lab=ibias}
C {lab_pin.sym} 70 520 0 1 {name=l9 lab=vbp2}
C {lab_pin.sym} 230 570 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 270 520 0 1 {name=l11 lab=vpab}
C {lab_pin.sym} 270 620 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 30 760 0 0 {name=l13 lab=biasp}
C {lab_pin.sym} 70 810 0 1 {name=l14 lab=vbn2}
C {lab_pin.sym} 230 760 0 0 {name=l15 lab=biasp}
C {lab_pin.sym} 270 710 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 270 810 0 1 {name=l17 lab=vnab}
C {lab_pin.sym} 810 -50 0 1 {name=l18 lab=vbn2}
C {lab_pin.sym} 810 50 0 1 {name=l19 lab=vbr}
C {lab_pin.sym} 810 160 0 1 {name=l156 lab=vbm}
C {lab_pin.sym} 810 260 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 690 50 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 690 710 0 1 {name=l20 lab=vbp2}
C {lab_pin.sym} 690 810 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 810 480 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 810 810 0 1 {name=l23 lab=vbp2}
C {lab_pin.sym} 860 760 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 810 580 0 1 {name=l159 lab=vpm}
C {lab_pin.sym} 810 700 0 1 {name=l160 lab=vpr}
C {lab_pin.sym} 1210 0 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} 1410 0 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 1610 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 1810 0 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 1850 -50 0 1 {name=l28 lab=tailn}
C {lab_pin.sym} 1850 50 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1210 190 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 1410 190 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 1610 190 0 0 {name=l32 lab=ibias}
C {lab_pin.sym} 1650 140 0 1 {name=l33 lab=taild}
C {lab_pin.sym} 1650 240 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1210 380 0 0 {name=l35 lab=biasp}
C {lab_pin.sym} 1410 380 0 0 {name=l36 lab=biasp}
C {lab_pin.sym} 1610 380 0 0 {name=l37 lab=biasp}
C {lab_pin.sym} 1810 380 0 0 {name=l38 lab=biasp}
C {lab_pin.sym} 1850 330 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1850 430 0 1 {name=l40 lab=tailp}
C {lab_pin.sym} 1210 570 0 0 {name=l41 lab=biasp}
C {lab_pin.sym} 1410 570 0 0 {name=l42 lab=biasp}
C {lab_pin.sym} 1610 570 0 0 {name=l43 lab=biasp}
C {lab_pin.sym} 1650 520 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1650 620 0 1 {name=l45 lab=tailpd}
C {lab_pin.sym} 2100 0 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 2190 0 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2140 -50 0 1 {name=l48 lab=fta}
C {lab_pin.sym} 2290 0 0 0 {name=l49 lab=inp}
C {lab_pin.sym} 2380 0 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2330 -50 0 1 {name=l51 lab=ftb}
C {lab_pin.sym} 2330 50 0 1 {name=l52 lab=tailn}
C {lab_pin.sym} 2100 230 0 0 {name=l53 lab=inn}
C {lab_pin.sym} 2140 280 0 1 {name=l54 lab=trima}
C {lab_pin.sym} 2290 230 0 0 {name=l55 lab=inp}
C {lab_pin.sym} 2330 180 0 1 {name=l56 lab=tailp}
C {lab_pin.sym} 2330 280 0 1 {name=l57 lab=trimb}
C {lab_pin.sym} 2700 0 0 0 {name=l58 lab=inn}
C {lab_pin.sym} 2790 0 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2890 0 0 0 {name=l60 lab=inp}
C {lab_pin.sym} 2980 0 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2930 -50 0 1 {name=l62 lab=tailp}
C {lab_pin.sym} 2930 50 0 1 {name=l63 lab=taild}
C {lab_pin.sym} 2700 160 0 0 {name=l64 lab=inn}
C {lab_pin.sym} 2790 160 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2890 160 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 2980 160 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2930 110 0 1 {name=l68 lab=tailp}
C {lab_pin.sym} 2930 210 0 1 {name=l69 lab=taild}
C {lab_pin.sym} 2700 320 0 0 {name=l70 lab=inn}
C {lab_pin.sym} 2790 320 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2890 320 0 0 {name=l72 lab=inp}
C {lab_pin.sym} 2980 320 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2930 270 0 1 {name=l74 lab=tailp}
C {lab_pin.sym} 2930 370 0 1 {name=l75 lab=taild}
C {lab_pin.sym} 2700 530 0 0 {name=l76 lab=inn}
C {lab_pin.sym} 2890 530 0 0 {name=l77 lab=inp}
C {lab_pin.sym} 2930 480 0 1 {name=l78 lab=tailpd}
C {lab_pin.sym} 2930 580 0 1 {name=l79 lab=tailn}
C {lab_pin.sym} 2700 690 0 0 {name=l80 lab=inn}
C {lab_pin.sym} 2890 690 0 0 {name=l81 lab=inp}
C {lab_pin.sym} 2930 640 0 1 {name=l82 lab=tailpd}
C {lab_pin.sym} 2930 740 0 1 {name=l83 lab=tailn}
C {lab_pin.sym} 2700 850 0 0 {name=l84 lab=inn}
C {lab_pin.sym} 2890 850 0 0 {name=l85 lab=inp}
C {lab_pin.sym} 2930 800 0 1 {name=l86 lab=tailpd}
C {lab_pin.sym} 2930 900 0 1 {name=l87 lab=tailn}
C {lab_pin.sym} 3300 0 0 0 {name=l88 lab=biasp}
C {lab_pin.sym} 3500 0 0 0 {name=l89 lab=biasp}
C {lab_pin.sym} 3700 0 0 0 {name=l90 lab=biasp}
C {lab_pin.sym} 3900 0 0 0 {name=l91 lab=biasp}
C {lab_pin.sym} 4100 0 0 0 {name=l92 lab=biasp}
C {lab_pin.sym} 4140 -50 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 4140 50 0 1 {name=l94 lab=fta}
C {lab_pin.sym} 3300 190 0 0 {name=l95 lab=biasp}
C {lab_pin.sym} 3500 190 0 0 {name=l96 lab=biasp}
C {lab_pin.sym} 3700 190 0 0 {name=l97 lab=biasp}
C {lab_pin.sym} 3900 190 0 0 {name=l98 lab=biasp}
C {lab_pin.sym} 4100 190 0 0 {name=l99 lab=biasp}
C {lab_pin.sym} 4140 140 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 4140 240 0 1 {name=l101 lab=ftb}
C {lab_pin.sym} 3300 350 0 0 {name=l102 lab=vbp2}
C {lab_pin.sym} 3390 350 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 3340 300 0 1 {name=l104 lab=fta}
C {lab_pin.sym} 3340 400 0 1 {name=l105 lab=xa}
C {lab_pin.sym} 3500 350 0 0 {name=l106 lab=vbp2}
C {lab_pin.sym} 3590 350 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 3540 300 0 1 {name=l108 lab=ftb}
C {lab_pin.sym} 3540 400 0 1 {name=l109 lab=xb}
C {lab_pin.sym} 3300 540 0 0 {name=l110 lab=vbn2}
C {lab_pin.sym} 3390 540 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3340 490 0 1 {name=l112 lab=ya}
C {lab_pin.sym} 3340 590 0 1 {name=l113 lab=trima}
C {lab_pin.sym} 3500 540 0 0 {name=l114 lab=vbn2}
C {lab_pin.sym} 3590 540 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 3540 490 0 1 {name=l116 lab=yb}
C {lab_pin.sym} 3540 590 0 1 {name=l117 lab=trimb}
C {lab_pin.sym} 3280 730 0 0 {name=l118 lab=ya}
C {lab_pin.sym} 3460 730 0 0 {name=l119 lab=ya}
C {lab_pin.sym} 3500 680 0 1 {name=l120 lab=trima}
C {lab_pin.sym} 3500 780 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 3280 920 0 0 {name=l122 lab=ya}
C {lab_pin.sym} 3460 920 0 0 {name=l123 lab=ya}
C {lab_pin.sym} 3500 870 0 1 {name=l124 lab=trimb}
C {lab_pin.sym} 3500 970 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 4400 0 0 0 {name=l126 lab=vpab}
C {lab_pin.sym} 4490 0 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 4600 0 0 0 {name=l128 lab=vnab}
C {lab_pin.sym} 4690 0 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 4640 -50 0 1 {name=l130 lab=xa}
C {lab_pin.sym} 4640 50 0 1 {name=l131 lab=ya}
C {lab_pin.sym} 4400 210 0 0 {name=l132 lab=vpab}
C {lab_pin.sym} 4490 210 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 4600 210 0 0 {name=l134 lab=vnab}
C {lab_pin.sym} 4690 210 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 4640 160 0 1 {name=l136 lab=xb}
C {lab_pin.sym} 4640 260 0 1 {name=l137 lab=yb}
C {lab_pin.sym} 4390 350 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 4390 450 0 1 {name=l139 lab=rp}
C {lab_pin.sym} 4440 500 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 4390 550 0 1 {name=l141 lab=vpab}
C {lab_pin.sym} 4440 660 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 4390 610 0 1 {name=l143 lab=vnab}
C {lab_pin.sym} 4390 710 0 1 {name=l144 lab=rn}
C {lab_pin.sym} 4390 810 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 5260 0 0 0 {name=l146 lab=xb}
C {lab_pin.sym} 5300 -50 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 5300 50 0 1 {name=l148 lab=out}
C {lab_pin.sym} 5260 100 0 0 {name=l149 lab=yb}
C {lab_pin.sym} 5300 150 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 6040 -50 0 1 {name=l151 lab=ftb}
C {lab_pin.sym} 6260 -50 0 1 {name=l152 lab=trimb}
C {lab_pin.sym} 6260 50 0 1 {name=l153 lab=out}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=trima}
C {iopin.sym} -400 280 0 0 {name=p8 lab=trimb}
C {sg13g2_pr/sg13_hv_pmos.sym} 6620 0 0 0 {name=MSLA l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6640 -30 0 1 {name=l950 lab=vdd}
C {lab_pin.sym} 6600 0 0 0 {name=l951 lab=sleep_n}
C {lab_pin.sym} 6640 30 0 1 {name=l952 lab=xb}
C {lab_pin.sym} 6640 0 0 1 {name=l953 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6620 190 0 0 {name=MSLB l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6640 160 0 1 {name=l960 lab=vdd}
C {lab_pin.sym} 6600 190 0 0 {name=l961 lab=sleep_n}
C {lab_pin.sym} 6640 220 0 1 {name=l962 lab=yb}
C {lab_pin.sym} 6640 190 0 1 {name=l963 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 6620 380 0 0 {name=MSLC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6640 350 0 1 {name=l970 lab=vdd}
C {lab_pin.sym} 6600 380 0 0 {name=l971 lab=sleep_n}
C {lab_pin.sym} 6640 410 0 1 {name=l972 lab=biasp}
C {lab_pin.sym} 6640 380 0 1 {name=l973 lab=vdd}
C {ipin.sym} -400 320 0 0 {name=p9 lab=sleep_n}
