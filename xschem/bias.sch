v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -1200 -400 0 0 {name=l1 lab=vdd}
C {iopin.sym} -1200 -360 0 0 {name=p2 lab=vss}
C {lab_pin.sym} -1200 -360 0 0 {name=l2 lab=vss}
C {iopin.sym} -1200 -320 0 0 {name=p3 lab=iref}
C {lab_pin.sym} -1200 -320 0 0 {name=l3 lab=iref}
C {ipin.sym} -1200 -280 0 0 {name=p4 lab=range_q}
C {lab_pin.sym} -1200 -280 0 0 {name=l4 lab=range_q}
C {opin.sym} -1200 -240 0 0 {name=p5 lab=vbp}
C {lab_pin.sym} -1200 -240 0 0 {name=l5 lab=vbp}
C {opin.sym} -1200 -200 0 0 {name=p6 lab=vbp_hi}
C {lab_pin.sym} -1200 -200 0 0 {name=l6 lab=vbp_hi}
C {opin.sym} -1200 -160 0 0 {name=p7 lab=vbpc}
C {lab_pin.sym} -1200 -160 0 0 {name=l7 lab=vbpc}
C {opin.sym} -1200 -120 0 0 {name=p8 lab=vbnc}
C {lab_pin.sym} -1200 -120 0 0 {name=l8 lab=vbnc}
C {opin.sym} -1200 -80 0 0 {name=p9 lab=vbpl}
C {lab_pin.sym} -1200 -80 0 0 {name=l9 lab=vbpl}
C {opin.sym} -1200 -40 0 0 {name=p10 lab=vbplc}
C {lab_pin.sym} -1200 -40 0 0 {name=l10 lab=vbplc}
C {opin.sym} -1200 0 0 0 {name=p11 lab=vref}
C {lab_pin.sym} -1200 0 0 0 {name=l11 lab=vref}
C {opin.sym} -1200 40 0 0 {name=p12 lab=vbnp}
C {lab_pin.sym} -1200 40 0 0 {name=l12 lab=vbnp}
T {reference mirror} -60 -960 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MN0 w=0.5u l=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -800 0 0 {name=MN1 w=0.47u l=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -800 0 0 {name=MN2 w=0.5u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -800 0 0 {name=MN3 w=0.5u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -800 0 0 {name=MN4 w=0.5u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=MN6 w=0.5u l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -800 0 0 {name=MN5 w=0.5u l=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
N 20 -800 20 -770 {lab=vss}
N 20 -770 20 -740 {lab=vss}
N -20 -800 -20 -880 {lab=iref}
N 20 -830 20 -880 {lab=iref}
N 260 -800 260 -770 {lab=vss}
N 260 -770 260 -740 {lab=vss}
N 220 -800 220 -880 {lab=iref}
N 260 -830 260 -850 {lab=vbp}
N 500 -800 500 -770 {lab=vss}
N 500 -770 500 -740 {lab=vss}
N 460 -800 460 -880 {lab=iref}
N 500 -830 500 -850 {lab=vbpc}
N 740 -800 740 -770 {lab=vss}
N 740 -770 740 -740 {lab=vss}
N 700 -800 700 -880 {lab=iref}
N 740 -830 740 -850 {lab=vbpl}
N 980 -800 980 -770 {lab=vss}
N 980 -770 980 -740 {lab=vss}
N 940 -800 940 -880 {lab=iref}
N 980 -830 980 -850 {lab=vbplc}
N 1220 -800 1220 -770 {lab=vss}
N 1220 -770 1220 -740 {lab=vss}
N 1180 -800 1180 -880 {lab=iref}
N 1220 -830 1220 -850 {lab=vmirror}
N 1460 -800 1460 -770 {lab=vss}
N 1460 -770 1460 -740 {lab=vss}
N 1420 -800 1420 -880 {lab=iref}
N 1460 -830 1460 -850 {lab=vref}
N -520 -880 -400 -880 {lab=iref}
N -400 -880 -20 -880 {lab=iref}
N -20 -880 20 -880 {lab=iref}
N 20 -880 220 -880 {lab=iref}
N 220 -880 460 -880 {lab=iref}
N 460 -880 700 -880 {lab=iref}
N 700 -880 940 -880 {lab=iref}
N 940 -880 1180 -880 {lab=iref}
N 1180 -880 1420 -880 {lab=iref}
N -520 -740 -400 -740 {lab=vss}
N -400 -740 20 -740 {lab=vss}
N 20 -740 260 -740 {lab=vss}
N 260 -740 500 -740 {lab=vss}
N 500 -740 740 -740 {lab=vss}
N 740 -740 980 -740 {lab=vss}
N 980 -740 1220 -740 {lab=vss}
N 1220 -740 1460 -740 {lab=vss}
C {lab_pin.sym} 260 -850 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 500 -850 0 1 {name=l14 lab=vbpc}
C {lab_pin.sym} 740 -850 0 1 {name=l15 lab=vbpl}
C {lab_pin.sym} 980 -850 0 1 {name=l16 lab=vbplc}
C {lab_pin.sym} 1220 -850 0 1 {name=l17 lab=vmirror}
C {lab_pin.sym} 1460 -850 0 1 {name=l18 lab=vref}
C {lab_pin.sym} -520 -880 0 0 {name=l19 lab=iref}
C {lab_pin.sym} -520 -740 0 0 {name=l20 lab=vss}
T {iref diode, ten 0.5 uA units} -20 -720 0 0 0.2 0.2 {}
T {narrowed 6%, its drain sits
0.2 V above the diode} 220 -720 0 0 0.2 0.2 {}
T {follower sink, 6 uA
for 90 ns recovery} 1420 -720 0 0 0.2 0.2 {}
T {master line} -60 -540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 w=1u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -400 0 0 {name=MP2 w=1u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MP3 w=1u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -400 0 0 {name=MP4 w=1u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -400 0 0 {name=MP5 w=1u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP6 w=1u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=MP7 w=1u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -400 0 0 {name=MP8 w=1u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 0 {name=MP9 w=1u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -400 0 0 {name=MP10 w=1u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -240 0 0 {name=MPC w=1u l=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
N 20 -400 20 -430 {lab=vdd}
N 20 -430 20 -460 {lab=vdd}
N -20 -400 -20 -340 {lab=vbp}
N 20 -370 20 -300 {lab=master}
N 180 -400 180 -430 {lab=vdd}
N 180 -430 180 -460 {lab=vdd}
N 140 -400 140 -340 {lab=vbp}
N 180 -370 180 -300 {lab=master}
N 340 -400 340 -430 {lab=vdd}
N 340 -430 340 -460 {lab=vdd}
N 300 -400 300 -340 {lab=vbp}
N 340 -370 340 -300 {lab=master}
N 500 -400 500 -430 {lab=vdd}
N 500 -430 500 -460 {lab=vdd}
N 460 -400 460 -340 {lab=vbp}
N 500 -370 500 -300 {lab=master}
N 660 -400 660 -430 {lab=vdd}
N 660 -430 660 -460 {lab=vdd}
N 620 -400 620 -340 {lab=vbp}
N 660 -370 660 -300 {lab=master}
N 820 -400 820 -430 {lab=vdd}
N 820 -430 820 -460 {lab=vdd}
N 780 -400 780 -340 {lab=vbp}
N 820 -370 820 -300 {lab=master}
N 980 -400 980 -430 {lab=vdd}
N 980 -430 980 -460 {lab=vdd}
N 940 -400 940 -340 {lab=vbp}
N 980 -370 980 -300 {lab=master}
N 1140 -400 1140 -430 {lab=vdd}
N 1140 -430 1140 -460 {lab=vdd}
N 1100 -400 1100 -340 {lab=vbp}
N 1140 -370 1140 -300 {lab=master}
N 1300 -400 1300 -430 {lab=vdd}
N 1300 -430 1300 -460 {lab=vdd}
N 1260 -400 1260 -340 {lab=vbp}
N 1300 -370 1300 -300 {lab=master}
N 1460 -400 1460 -430 {lab=vdd}
N 1460 -430 1460 -460 {lab=vdd}
N 1420 -400 1420 -340 {lab=vbp}
N 1460 -370 1460 -300 {lab=master}
N -60 -460 20 -460 {lab=vdd}
N 20 -460 180 -460 {lab=vdd}
N 180 -460 340 -460 {lab=vdd}
N 340 -460 500 -460 {lab=vdd}
N 500 -460 660 -460 {lab=vdd}
N 660 -460 820 -460 {lab=vdd}
N 820 -460 980 -460 {lab=vdd}
N 980 -460 1140 -460 {lab=vdd}
N 1140 -460 1300 -460 {lab=vdd}
N 1300 -460 1460 -460 {lab=vdd}
N -60 -340 -20 -340 {lab=vbp}
N -20 -340 140 -340 {lab=vbp}
N 140 -340 300 -340 {lab=vbp}
N 300 -340 460 -340 {lab=vbp}
N 460 -340 620 -340 {lab=vbp}
N 620 -340 780 -340 {lab=vbp}
N 780 -340 940 -340 {lab=vbp}
N 940 -340 1100 -340 {lab=vbp}
N 1100 -340 1260 -340 {lab=vbp}
N 1260 -340 1420 -340 {lab=vbp}
N 20 -300 180 -300 {lab=master}
N 180 -300 340 -300 {lab=master}
N 340 -300 500 -300 {lab=master}
N 500 -300 660 -300 {lab=master}
N 660 -300 820 -300 {lab=master}
N 820 -300 980 -300 {lab=master}
N 980 -300 1140 -300 {lab=master}
N 1140 -300 1300 -300 {lab=master}
N 1300 -300 1460 -300 {lab=master}
N 180 -270 180 -300 {lab=master}
N 140 -240 100 -240 {lab=vbpc}
N 180 -210 180 -180 {lab=vbp}
N 180 -180 -60 -180 {lab=vbp}
N -60 -180 -60 -340 {lab=vbp}
N 180 -180 240 -180 {lab=vbp}
C {lab_pin.sym} -60 -460 0 0 {name=l21 lab=vdd}
C {lab_wire.sym} 660 -300 0 0 {name=l22 lab=master}
C {lab_pin.sym} 100 -240 0 0 {name=l23 lab=vbpc}
C {lab_pin.sym} 180 -240 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 240 -180 0 1 {name=l25 lab=vbp}
T {ten unit sources, same density as the fast units} -60 -500 0 0 0.2 0.2 {}
T {range switch} -60 -40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MR1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MR1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 140 0 0 {name=MR2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 260 0 0 {name=MR2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 1 0 {name=MSWN w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 300 3 0 {name=MSWP w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 140 0 0 {name=MOFF w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 140 20 110 {lab=vdd}
N 20 260 20 290 {lab=vss}
N 20 110 20 80 {lab=vdd}
N 20 290 20 320 {lab=vss}
N 20 170 20 200 {lab=range_b}
N 20 200 20 230 {lab=range_b}
N -20 140 -20 200 {lab=range_q}
N -20 200 -20 260 {lab=range_q}
N 260 140 260 110 {lab=vdd}
N 260 260 260 290 {lab=vss}
N 260 110 260 80 {lab=vdd}
N 260 290 260 320 {lab=vss}
N 260 170 260 200 {lab=range_i}
N 260 200 260 230 {lab=range_i}
N 220 140 220 200 {lab=range_b}
N 220 200 220 260 {lab=range_b}
N -60 80 20 80 {lab=vdd}
N 20 80 260 80 {lab=vdd}
N -60 320 20 320 {lab=vss}
N 20 320 260 320 {lab=vss}
N -60 200 -20 200 {lab=range_q}
N 20 200 140 200 {lab=range_b}
N 140 200 220 200 {lab=range_b}
N 260 200 380 200 {lab=range_i}
N 530 120 510 120 {lab=vbp}
N 510 120 510 200 {lab=vbp}
N 510 200 510 280 {lab=vbp}
N 510 280 530 280 {lab=vbp}
N 590 120 610 120 {lab=vbp_hi}
N 610 120 610 200 {lab=vbp_hi}
N 610 200 610 280 {lab=vbp_hi}
N 610 280 590 280 {lab=vbp_hi}
N 510 200 460 200 {lab=vbp}
N 140 200 140 20 {lab=range_b}
N 140 20 560 20 {lab=range_b}
N 560 20 560 80 {lab=range_b}
N 380 200 380 380 {lab=range_i}
N 380 380 560 380 {lab=range_i}
N 560 380 560 320 {lab=range_i}
N 720 140 720 110 {lab=vdd}
N 560 20 660 20 {lab=range_b}
N 660 20 660 140 {lab=range_b}
N 660 140 680 140 {lab=range_b}
N 720 110 720 80 {lab=vdd}
N 610 200 720 200 {lab=vbp_hi}
N 720 200 720 170 {lab=vbp_hi}
N 720 200 820 200 {lab=vbp_hi}
C {lab_pin.sym} -60 80 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -60 320 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -60 200 0 0 {name=l28 lab=range_q}
C {lab_wire.sym} 140 200 0 0 {name=l29 lab=range_b}
C {lab_wire.sym} 380 200 0 0 {name=l30 lab=range_i}
C {lab_pin.sym} 560 120 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 560 280 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 720 80 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l35 lab=vbp_hi}
T {no dc current, so no offset on vbp_hi} 440 400 0 0 0.2 0.2 {}
T {long channel keeps its leakage into vbp low} 680 230 0 0 0.2 0.2 {}
T {cascode bias} -60 460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MSR w=1.4u l=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MCR w=1u l=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
N 20 600 20 570 {lab=vdd}
N 20 570 20 540 {lab=vdd}
N 20 540 -60 540 {lab=vdd}
N 20 630 20 650 {lab=replica}
N 20 650 20 670 {lab=replica}
N -20 600 -20 700 {lab=vbpc}
N -20 700 -20 760 {lab=vbpc}
N -20 760 20 760 {lab=vbpc}
N 20 760 20 730 {lab=vbpc}
N 20 760 80 760 {lab=vbpc}
C {lab_pin.sym} 20 700 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -60 540 0 0 {name=l37 lab=vdd}
C {lab_wire.sym} 20 650 0 0 {name=l38 lab=replica}
C {lab_pin.sym} 80 760 0 1 {name=l39 lab=vbpc}
T {unit source replica in triode, so the unit vsd follows vdsat} 130 580 0 0 0.2 0.2 {}
T {1.4u wide for 68 to 90 mV of source margin at four unit currents} 130 595 0 0 0.2 0.2 {}
T {four unit cascodes} 130 690 0 0 0.2 0.2 {}
T {tac load bias} -60 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MLR w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 240 1000 0 0 {name=RP w=0.5u l=680u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1100 0 0 {name=MLCR w=0.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 1000 20 970 {lab=vdd}
N 20 970 20 940 {lab=vdd}
N 240 970 240 940 {lab=vdd}
N -60 940 20 940 {lab=vdd}
N 20 940 240 940 {lab=vdd}
N -20 1000 -20 1060 {lab=vbpl}
N -20 1060 20 1060 {lab=vbpl}
N 20 1060 20 1030 {lab=vbpl}
N 20 1060 80 1060 {lab=vbpl}
N 240 1030 240 1050 {lab=pdrop}
N 240 1050 240 1070 {lab=pdrop}
N 200 1100 200 1160 {lab=vbplc}
N 200 1160 240 1160 {lab=vbplc}
N 240 1160 240 1130 {lab=vbplc}
N 240 1160 300 1160 {lab=vbplc}
C {lab_pin.sym} 240 1100 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -60 940 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 80 1060 0 1 {name=l42 lab=vbpl}
C {lab_wire.sym} 240 1050 0 0 {name=l43 lab=pdrop}
C {lab_pin.sym} 300 1160 0 1 {name=l44 lab=vbplc}
T {load vsd near 0.3 V at 1 uA, 60 mV or more of margin} 370 990 0 0 0.2 0.2 {}
T {reference voltage} -120 1260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 1 {name=MVR w=1u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1400 0 0 {name=MVS w=2u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1520 0 0 {name=MVD w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 140 1620 0 0 {name=RV1 w=0.5u l=183u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/rppd.sym} 140 1720 0 0 {name=RV2 w=0.5u l=86u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1640 0 0 {name=MVF w=30u l=0.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 1710 0 0 {name=CVG w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 1750 0 0 {name=CV1 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1840 1750 0 0 {name=CV2 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 1750 0 0 {name=CV3 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2160 1750 0 0 {name=CV4 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2320 1750 0 0 {name=CV5 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2480 1750 0 0 {name=CV6 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2640 1750 0 0 {name=CV7 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 1470 3 0 {name=RF w=0.5u l=200u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {sg13g2_pr/cap_cmim.sym} 460 1710 0 0 {name=CFL1 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 1710 0 0 {name=CFL2 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 1710 0 0 {name=CFL3 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 1710 0 0 {name=CFL4 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 1710 0 0 {name=CFL5 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 1710 0 0 {name=CFL6 w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
N -20 1400 -20 1370 {lab=vdd}
N 140 1400 140 1370 {lab=vdd}
N -20 1370 -20 1340 {lab=vdd}
N 140 1370 140 1340 {lab=vdd}
N 1580 1610 1580 1340 {lab=vdd}
N -100 1340 -20 1340 {lab=vdd}
N -20 1340 140 1340 {lab=vdd}
N 140 1340 1580 1340 {lab=vdd}
N 20 1400 60 1400 {lab=vmirror}
N 60 1400 100 1400 {lab=vmirror}
N -20 1430 -20 1450 {lab=vmirror}
N -20 1450 60 1450 {lab=vmirror}
N 60 1450 60 1400 {lab=vmirror}
N -20 1450 -80 1450 {lab=vmirror}
N 140 1430 140 1470 {lab=vgate}
N 140 1470 140 1490 {lab=vgate}
N 100 1520 100 1470 {lab=vgate}
N 100 1470 140 1470 {lab=vgate}
N 140 1550 140 1570 {lab=vtop}
N 140 1570 140 1590 {lab=vtop}
N 140 1650 140 1670 {lab=vbnc}
N 140 1670 140 1690 {lab=vbnc}
N 140 1670 80 1670 {lab=vbnc}
N 140 1750 140 1780 {lab=vss}
N 140 1470 270 1470 {lab=vgate}
N 330 1470 360 1470 {lab=vfilt}
N 360 1470 360 1640 {lab=vfilt}
N 460 1680 460 1640 {lab=vfilt}
N 460 1740 460 1780 {lab=vss}
N 620 1680 620 1640 {lab=vfilt}
N 620 1740 620 1780 {lab=vss}
N 780 1680 780 1640 {lab=vfilt}
N 780 1740 780 1780 {lab=vss}
N 940 1680 940 1640 {lab=vfilt}
N 940 1740 940 1780 {lab=vss}
N 1100 1680 1100 1640 {lab=vfilt}
N 1100 1740 1100 1780 {lab=vss}
N 1260 1680 1260 1640 {lab=vfilt}
N 1260 1740 1260 1780 {lab=vss}
N 1420 1680 1420 1640 {lab=vfilt}
N 1420 1740 1420 1780 {lab=vss}
N 360 1640 460 1640 {lab=vfilt}
N 460 1640 620 1640 {lab=vfilt}
N 620 1640 780 1640 {lab=vfilt}
N 780 1640 940 1640 {lab=vfilt}
N 940 1640 1100 1640 {lab=vfilt}
N 1100 1640 1260 1640 {lab=vfilt}
N 1260 1640 1420 1640 {lab=vfilt}
N 1420 1640 1540 1640 {lab=vfilt}
N 1580 1670 1580 1720 {lab=vref}
N 1580 1720 1680 1720 {lab=vref}
N 1680 1720 1840 1720 {lab=vref}
N 1840 1720 2000 1720 {lab=vref}
N 2000 1720 2160 1720 {lab=vref}
N 2160 1720 2320 1720 {lab=vref}
N 2320 1720 2480 1720 {lab=vref}
N 2480 1720 2640 1720 {lab=vref}
N 2640 1720 2720 1720 {lab=vref}
N 0 1780 140 1780 {lab=vss}
N 140 1780 460 1780 {lab=vss}
N 460 1780 620 1780 {lab=vss}
N 620 1780 780 1780 {lab=vss}
N 780 1780 940 1780 {lab=vss}
N 940 1780 1100 1780 {lab=vss}
N 1100 1780 1260 1780 {lab=vss}
N 1260 1780 1420 1780 {lab=vss}
N 1420 1780 1680 1780 {lab=vss}
N 1680 1780 1840 1780 {lab=vss}
N 1840 1780 2000 1780 {lab=vss}
N 2000 1780 2160 1780 {lab=vss}
N 2160 1780 2320 1780 {lab=vss}
N 2320 1780 2480 1780 {lab=vss}
N 2480 1780 2640 1780 {lab=vss}
C {lab_pin.sym} -100 1340 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -80 1450 0 0 {name=l46 lab=vmirror}
C {lab_wire.sym} 140 1470 0 0 {name=l47 lab=vgate}
C {lab_pin.sym} 140 1520 0 1 {name=l48 lab=vss}
C {lab_wire.sym} 140 1570 0 0 {name=l49 lab=vtop}
C {lab_pin.sym} 80 1670 0 0 {name=l50 lab=vbnc}
C {lab_wire.sym} 360 1640 0 0 {name=l51 lab=vfilt}
C {lab_pin.sym} 1580 1640 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 0 1780 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2720 1720 0 1 {name=l54 lab=vref}
T {vbnc tap near 0.17 V, centres the input and cascode margins at ff_hot} -100 1690 0 0 0.2 0.2 {}
T {reference filter} 380 1460 0 0 0.4 0.4 {}
T {with the generator and seven units near 0.55 us} 380 1500 0 0 0.2 0.2 {}
T {filter unit, also keeps the follower
gate still when vref is kicked} 1340 1800 0 0 0.2 0.2 {}
T {follower at the diode density} 1620 1570 0 0 0.2 0.2 {}
T {seven 300 fF units, 2.1 pF} 1660 1690 0 0 0.2 0.2 {}
T {comparator bias} -60 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2020 0 0 {name=MVB w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=MNB w=0.5u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 2140 0 0 {name=CBNP w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
N 20 2020 20 1990 {lab=vdd}
N 20 2140 20 2170 {lab=vss}
N 20 1990 20 1960 {lab=vdd}
N 20 1960 -60 1960 {lab=vdd}
N -20 2020 -60 2020 {lab=vmirror}
N 20 2050 20 2080 {lab=vbnp}
N 20 2080 20 2110 {lab=vbnp}
N -20 2140 -20 2080 {lab=vbnp}
N -20 2080 20 2080 {lab=vbnp}
N 20 2080 260 2080 {lab=vbnp}
N 260 2080 260 2110 {lab=vbnp}
N 260 2080 340 2080 {lab=vbnp}
N 20 2170 20 2200 {lab=vss}
N 260 2170 260 2200 {lab=vss}
N -60 2200 20 2200 {lab=vss}
N 20 2200 260 2200 {lab=vss}
C {lab_pin.sym} -60 1960 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -60 2020 0 0 {name=l56 lab=vmirror}
C {lab_pin.sym} 340 2080 0 1 {name=l57 lab=vbnp}
C {lab_pin.sym} -60 2200 0 0 {name=l58 lab=vss}
T {1 uA from the reference mirror} 130 2000 0 0 0.2 0.2 {}
T {0.5 uA units, as in the comparator} -60 2220 0 0 0.2 0.2 {}
T {takes the comparator clock kick off the tail gate} 350 2130 0 0 0.2 0.2 {}
T {master gate decoupling} -540 -960 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} -400 -800 0 0 {name=CIR w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
N -400 -830 -400 -880 {lab=iref}
N -400 -770 -400 -740 {lab=vss}
T {holds the iref diode still against
the steps of the legs} -540 -720 0 0 0.2 0.2 {}
