v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vbnc}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vbpl}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=vbplc}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vref}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=rst}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vin}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vout}
T {integrator} -60 -480 0 0 0.2 0.2 {}
T {load, 44x the vbpl diode, 38 uA at its lower vsd} 140 -310 0 0 0.2 0.2 {}
T {cascode, low vgs so that gn stays below tn} 200 -110 0 0 0.2 0.2 {}
T {input, wide for a low vin and 17 uS/uA} 140 -10 0 0 0.2 0.2 {}
T {nmos cascode boost} 900 -480 0 0 0.2 0.2 {}
T {2 uA, slews gn against the cascode cgd} 1240 -310 0 0 0.2 0.2 {}
T {bulk on vdd raises vsg and leaves room for gn} 580 -250 0 0 0.2 0.2 {}
T {vbnc sets the input drain} 1340 -210 0 0 0.2 0.2 {}
T {feedback capacitor} 2280 -500 0 0 0.2 0.2 {}
T {reset switches} 1800 -500 0 0 0.2 0.2 {}
T {half-size dummy takes back the channel charge of s1} 1800 -240 0 0 0.2 0.2 {}
T {nmos alone, vin stays below 0.45 V} 2140 -140 0 0 0.2 0.2 {}
T {cf, one 300 fF unit, top plate on vin} 2320 -270 0 0 0.2 0.2 {}
T {cf trim, 20 fF centres the gain at tt on the extracted core} 2620 -270 0 0 0.2 0.2 {}
T {ron at most 1.9k over 0.2 to 0.7 V at ss_cold} 2280 20 0 0 0.2 0.2 {}
T {switch drivers} 300 140 0 0 0.2 0.2 {}
T {long inverters set the gap between s1, s2 and s0} 740 640 0 0 0.2 0.2 {}
T {s1 and s2 close late and open at once} 1200 640 0 0 0.2 0.2 {}
T {s0 closes late and opens at once} 1100 1140 0 0 0.2 0.2 {}
N -60 -380 20 -380 {lab=vdd}
N 20 -380 100 -380 {lab=vdd}
N -60 80 20 80 {lab=vss}
N 20 80 100 80 {lab=vss}
N 20 -380 20 -330 {lab=vdd}
N 20 -300 100 -300 {lab=vdd}
N 100 -380 100 -300 {lab=vdd}
N 20 -270 20 -250 {lab=nb}
N 20 -250 20 -230 {lab=nb}
N 20 -200 100 -200 {lab=vdd}
N 20 -170 20 -150 {lab=vout}
N 20 -150 20 -130 {lab=vout}
N 20 -150 160 -150 {lab=vout}
N 20 -100 100 -100 {lab=vss}
N 20 -70 20 -50 {lab=na}
N 20 -50 20 -30 {lab=na}
N 20 -50 160 -50 {lab=na}
N 20 30 20 80 {lab=vss}
N 20 0 100 0 {lab=vss}
N 100 0 100 80 {lab=vss}
N 960 -380 1130 -380 {lab=vdd}
N 1130 -380 1210 -380 {lab=vdd}
N 900 20 940 20 {lab=vss}
N 940 20 1020 20 {lab=vss}
N 1020 20 1240 20 {lab=vss}
N 1240 20 1320 20 {lab=vss}
N 1130 -380 1130 -330 {lab=vdd}
N 1130 -300 1210 -300 {lab=vdd}
N 1210 -380 1210 -300 {lab=vdd}
N 1130 -270 1130 -250 {lab=tn}
N 1020 -250 1080 -250 {lab=tn}
N 1080 -250 1130 -250 {lab=tn}
N 1130 -250 1240 -250 {lab=tn}
N 1020 -250 1020 -230 {lab=tn}
N 1240 -250 1240 -230 {lab=tn}
N 1020 -200 1130 -200 {lab=vdd}
N 1130 -200 1240 -200 {lab=vdd}
N 1020 -170 1020 -130 {lab=gn}
N 1020 -130 1020 -90 {lab=gn}
N 900 -130 1020 -130 {lab=gn}
N 1240 -170 1240 -120 {lab=dn}
N 1240 -120 1240 -90 {lab=dn}
N 1160 -120 1210 -120 {lab=dn}
N 1210 -120 1240 -120 {lab=dn}
N 1160 -120 1160 -60 {lab=dn}
N 1060 -60 1160 -60 {lab=dn}
N 1160 -60 1200 -60 {lab=dn}
N 1020 -30 1020 20 {lab=vss}
N 1240 -30 1240 20 {lab=vss}
N 940 -60 1020 -60 {lab=vss}
N 940 -60 940 20 {lab=vss}
N 1240 -60 1320 -60 {lab=vss}
N 1320 -60 1320 20 {lab=vss}
N 1820 -420 1920 -420 {lab=vin}
N 1920 -420 2120 -420 {lab=vin}
N 2120 -420 2300 -420 {lab=vin}
N 2300 -420 2600 -420 {lab=vin}
N 1920 -420 1920 -350 {lab=vin}
N 1920 -290 1920 -260 {lab=vin}
N 1820 -260 1920 -260 {lab=vin}
N 1820 -420 1820 -260 {lab=vin}
N 1920 -320 2000 -320 {lab=vss}
N 2120 -420 2120 -230 {lab=vin}
N 2120 -200 2200 -200 {lab=vss}
N 2300 -420 2300 -350 {lab=vin}
N 2600 -420 2600 -350 {lab=vin}
N 2300 -290 2300 -220 {lab=plate}
N 2600 -290 2600 -220 {lab=plate}
N 2300 -220 2420 -220 {lab=plate}
N 2420 -220 2540 -220 {lab=plate}
N 2540 -220 2600 -220 {lab=plate}
N 2600 -220 2800 -220 {lab=plate}
N 2800 -220 3040 -220 {lab=plate}
N 2300 -220 2300 -130 {lab=plate}
N 2540 -220 2540 -130 {lab=plate}
N 2300 -100 2380 -100 {lab=vss}
N 2540 -100 2620 -100 {lab=vdd}
N 2800 -220 2800 -130 {lab=plate}
N 3040 -220 3040 -130 {lab=plate}
N 2800 -100 2880 -100 {lab=vss}
N 3040 -100 3120 -100 {lab=vdd}
N 2060 0 2120 0 {lab=vout}
N 2120 0 2300 0 {lab=vout}
N 2300 0 2540 0 {lab=vout}
N 2120 -170 2120 0 {lab=vout}
N 2300 -70 2300 0 {lab=vout}
N 2540 -70 2540 0 {lab=vout}
N 2800 0 3040 0 {lab=vref}
N 3040 0 3100 0 {lab=vref}
N 2800 -70 2800 0 {lab=vref}
N 3040 -70 3040 0 {lab=vref}
N 300 200 420 200 {lab=vdd}
N 420 200 500 200 {lab=vdd}
N 500 200 620 200 {lab=vdd}
N 620 200 700 200 {lab=vdd}
N 700 200 820 200 {lab=vdd}
N 820 200 900 200 {lab=vdd}
N 900 200 1020 200 {lab=vdd}
N 1020 200 1100 200 {lab=vdd}
N 1100 200 1320 200 {lab=vdd}
N 1320 200 1400 200 {lab=vdd}
N 1400 200 1580 200 {lab=vdd}
N 1580 200 1760 200 {lab=vdd}
N 1760 200 1840 200 {lab=vdd}
N 300 600 420 600 {lab=vss}
N 420 600 500 600 {lab=vss}
N 500 600 620 600 {lab=vss}
N 620 600 700 600 {lab=vss}
N 700 600 820 600 {lab=vss}
N 820 600 900 600 {lab=vss}
N 900 600 1020 600 {lab=vss}
N 1020 600 1100 600 {lab=vss}
N 1100 600 1320 600 {lab=vss}
N 1320 600 1400 600 {lab=vss}
N 1400 600 1760 600 {lab=vss}
N 1760 600 1840 600 {lab=vss}
N 300 400 340 400 {lab=rst}
N 420 200 420 250 {lab=vdd}
N 420 550 420 600 {lab=vss}
N 420 280 500 280 {lab=vdd}
N 500 200 500 280 {lab=vdd}
N 420 520 500 520 {lab=vss}
N 500 520 500 600 {lab=vss}
N 340 280 380 280 {lab=rst}
N 340 280 340 400 {lab=rst}
N 340 400 340 520 {lab=rst}
N 340 520 380 520 {lab=rst}
N 420 310 420 400 {lab=rst_b}
N 420 400 420 490 {lab=rst_b}
N 420 400 480 400 {lab=rst_b}
N 480 400 540 400 {lab=rst_b}
N 620 200 620 250 {lab=vdd}
N 620 550 620 600 {lab=vss}
N 620 280 700 280 {lab=vdd}
N 700 200 700 280 {lab=vdd}
N 620 520 700 520 {lab=vss}
N 700 520 700 600 {lab=vss}
N 540 280 580 280 {lab=rst_b}
N 540 280 540 400 {lab=rst_b}
N 540 400 540 520 {lab=rst_b}
N 540 520 580 520 {lab=rst_b}
N 620 310 620 400 {lab=rst_i}
N 620 400 620 490 {lab=rst_i}
N 620 400 680 400 {lab=rst_i}
N 680 400 740 400 {lab=rst_i}
N 820 200 820 250 {lab=vdd}
N 820 550 820 600 {lab=vss}
N 820 280 900 280 {lab=vdd}
N 900 200 900 280 {lab=vdd}
N 820 520 900 520 {lab=vss}
N 900 520 900 600 {lab=vss}
N 740 280 780 280 {lab=rst_i}
N 740 280 740 400 {lab=rst_i}
N 740 400 740 520 {lab=rst_i}
N 740 520 780 520 {lab=rst_i}
N 820 310 820 400 {lab=dly1}
N 820 400 820 490 {lab=dly1}
N 820 400 880 400 {lab=dly1}
N 880 400 940 400 {lab=dly1}
N 1020 200 1020 250 {lab=vdd}
N 1020 550 1020 600 {lab=vss}
N 1020 280 1100 280 {lab=vdd}
N 1100 200 1100 280 {lab=vdd}
N 1020 520 1100 520 {lab=vss}
N 1100 520 1100 600 {lab=vss}
N 940 280 980 280 {lab=dly1}
N 940 280 940 400 {lab=dly1}
N 940 400 940 520 {lab=dly1}
N 940 520 980 520 {lab=dly1}
N 1020 310 1020 400 {lab=dly2}
N 1020 400 1020 490 {lab=dly2}
N 1020 400 1080 400 {lab=dly2}
N 1080 400 1200 400 {lab=dly2}
N 1200 280 1280 280 {lab=dly2}
N 1200 280 1200 400 {lab=dly2}
N 1200 400 1200 520 {lab=dly2}
N 1200 520 1280 520 {lab=dly2}
N 1320 200 1320 250 {lab=vdd}
N 1580 200 1580 250 {lab=vdd}
N 1320 280 1400 280 {lab=vdd}
N 1400 200 1400 280 {lab=vdd}
N 1400 280 1580 280 {lab=vdd}
N 1320 310 1320 360 {lab=s12_b}
N 1320 360 1320 390 {lab=s12_b}
N 1580 310 1580 360 {lab=s12_b}
N 1320 360 1580 360 {lab=s12_b}
N 1580 360 1640 360 {lab=s12_b}
N 1640 360 1680 360 {lab=s12_b}
N 1260 420 1320 420 {lab=vss}
N 1320 450 1320 470 {lab=nand}
N 1320 470 1320 490 {lab=nand}
N 1320 550 1320 600 {lab=vss}
N 1320 520 1400 520 {lab=vss}
N 1400 520 1400 600 {lab=vss}
N 1760 200 1760 250 {lab=vdd}
N 1760 550 1760 600 {lab=vss}
N 1760 280 1840 280 {lab=vdd}
N 1840 200 1840 280 {lab=vdd}
N 1760 520 1840 520 {lab=vss}
N 1840 520 1840 600 {lab=vss}
N 1680 280 1720 280 {lab=s12_b}
N 1680 280 1680 360 {lab=s12_b}
N 1680 360 1680 520 {lab=s12_b}
N 1680 520 1720 520 {lab=s12_b}
N 1760 310 1760 400 {lab=s12}
N 1760 400 1760 490 {lab=s12}
N 1760 400 1840 400 {lab=s12}
N 1100 700 1320 700 {lab=vdd}
N 1320 700 1400 700 {lab=vdd}
N 1400 700 1760 700 {lab=vdd}
N 1760 700 1840 700 {lab=vdd}
N 1100 1100 1320 1100 {lab=vss}
N 1320 1100 1400 1100 {lab=vss}
N 1400 1100 1520 1100 {lab=vss}
N 1520 1100 1600 1100 {lab=vss}
N 1600 1100 1760 1100 {lab=vss}
N 1760 1100 1840 1100 {lab=vss}
N 1200 780 1280 780 {lab=rst_i}
N 1200 780 1200 950 {lab=rst_i}
N 1200 950 1200 1020 {lab=rst_i}
N 1200 1020 1280 1020 {lab=rst_i}
N 1160 950 1200 950 {lab=rst_i}
N 1320 700 1320 750 {lab=vdd}
N 1320 780 1400 780 {lab=vdd}
N 1400 700 1400 780 {lab=vdd}
N 1320 810 1320 830 {lab=nor}
N 1320 830 1320 850 {lab=nor}
N 1260 880 1320 880 {lab=vdd}
N 1320 910 1320 950 {lab=s0}
N 1320 950 1320 990 {lab=s0}
N 1320 950 1520 950 {lab=s0}
N 1520 950 1640 950 {lab=s0}
N 1640 950 1680 950 {lab=s0}
N 1520 950 1520 990 {lab=s0}
N 1320 1050 1320 1100 {lab=vss}
N 1520 1050 1520 1100 {lab=vss}
N 1320 1020 1400 1020 {lab=vss}
N 1400 1020 1400 1100 {lab=vss}
N 1520 1020 1600 1020 {lab=vss}
N 1600 1020 1600 1100 {lab=vss}
N 1760 700 1760 750 {lab=vdd}
N 1760 1050 1760 1100 {lab=vss}
N 1760 780 1840 780 {lab=vdd}
N 1840 700 1840 780 {lab=vdd}
N 1760 1020 1840 1020 {lab=vss}
N 1840 1020 1840 1100 {lab=vss}
N 1680 780 1720 780 {lab=s0}
N 1680 780 1680 950 {lab=s0}
N 1680 950 1680 1020 {lab=s0}
N 1680 1020 1720 1020 {lab=s0}
N 1760 810 1760 950 {lab=s0_b}
N 1760 950 1760 990 {lab=s0_b}
N 1760 950 1840 950 {lab=s0_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MLP w=44u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MCP w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCN w=16u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -380 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -60 80 0 0 {name=l11 lab=vss}
C {lab_wire.sym} 20 -250 0 0 {name=l12 lab=nb}
C {lab_pin.sym} 100 -200 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 160 -150 0 1 {name=l14 lab=vout}
C {lab_pin.sym} 100 -100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 160 -50 0 1 {name=l16 lab=na}
C {lab_pin.sym} -20 -300 0 0 {name=l17 lab=vbpl}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=vbplc}
C {lab_pin.sym} -20 -100 0 0 {name=l19 lab=gn}
C {lab_pin.sym} -20 0 0 0 {name=l20 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1110 -300 0 0 {name=MBN5 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MBN1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 1 {name=MBN2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -60 0 1 {name=MBN4 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -60 0 0 {name=MBN3 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -380 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 900 20 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1090 -300 0 0 {name=l23 lab=vbpl}
C {lab_wire.sym} 1080 -250 0 0 {name=l24 lab=tn}
C {lab_wire.sym} 1130 -200 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=l26 lab=na}
C {lab_pin.sym} 1280 -200 0 1 {name=l27 lab=vbnc}
C {lab_pin.sym} 900 -130 0 0 {name=l28 lab=gn}
C {lab_wire.sym} 1210 -120 0 0 {name=l29 lab=dn}
C {sg13g2_pr/cap_cmim.sym} 2300 -320 0 0 {name=CF w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2600 -320 0 0 {name=CFT w=3.65u l=3.65u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -320 0 0 {name=MS1D w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=MS1N w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -100 0 0 {name=MS0N w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -100 2 1 {name=MS0P w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -100 0 0 {name=MS2N w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -100 2 1 {name=MS2P w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -420 0 0 {name=l30 lab=vin}
C {lab_pin.sym} 1880 -320 0 0 {name=l31 lab=s12_b}
C {lab_pin.sym} 2000 -320 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2080 -200 0 0 {name=l33 lab=s12}
C {lab_pin.sym} 2200 -200 0 1 {name=l34 lab=vss}
C {lab_wire.sym} 2420 -220 0 0 {name=l35 lab=plate}
C {lab_pin.sym} 2260 -100 0 0 {name=l36 lab=s0}
C {lab_pin.sym} 2500 -100 0 0 {name=l37 lab=s0_b}
C {lab_pin.sym} 2380 -100 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2620 -100 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2760 -100 0 0 {name=l40 lab=s12}
C {lab_pin.sym} 3000 -100 0 0 {name=l41 lab=s12_b}
C {lab_pin.sym} 2880 -100 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 3120 -100 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2060 0 0 0 {name=l44 lab=vout}
C {lab_pin.sym} 3100 0 0 1 {name=l45 lab=vref}
C {lab_pin.sym} 300 200 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 300 600 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 300 400 0 0 {name=l48 lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 280 0 0 {name=MI1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=MI1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 480 400 0 0 {name=l49 lab=rst_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 280 0 0 {name=MI2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MI2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 680 400 0 0 {name=l50 lab=rst_i}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 280 0 0 {name=MI3P w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MI3N w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 880 400 0 0 {name=l51 lab=dly1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 280 0 0 {name=MI4P w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 520 0 0 {name=MI4N w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1080 400 0 0 {name=l52 lab=dly2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 280 0 0 {name=MNA2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 280 0 1 {name=MNA1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 420 0 1 {name=MNA3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=MNA4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 280 0 1 {name=l53 lab=rst_i}
C {lab_pin.sym} 1360 420 0 1 {name=l54 lab=rst_i}
C {lab_wire.sym} 1640 360 0 0 {name=l55 lab=s12_b}
C {lab_pin.sym} 1260 420 0 0 {name=l56 lab=vss}
C {lab_wire.sym} 1320 470 0 0 {name=l57 lab=nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 280 0 0 {name=MI5P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 520 0 0 {name=MI5N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 400 0 1 {name=l58 lab=s12}
C {lab_pin.sym} 1100 700 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1100 1100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 780 0 0 {name=MNO1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 880 0 1 {name=MNO2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1020 0 0 {name=MNO3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1020 0 0 {name=MNO4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 950 0 0 {name=l61 lab=rst_i}
C {lab_wire.sym} 1320 830 0 0 {name=l62 lab=nor}
C {lab_pin.sym} 1360 880 0 1 {name=l63 lab=dly2}
C {lab_pin.sym} 1260 880 0 0 {name=l64 lab=vdd}
C {lab_wire.sym} 1640 950 0 0 {name=l65 lab=s0}
C {lab_pin.sym} 1480 1020 0 0 {name=l66 lab=dly2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 780 0 0 {name=MI6P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1020 0 0 {name=MI6N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 950 0 1 {name=l67 lab=s0_b}
