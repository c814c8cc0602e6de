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
C {ipin.sym} -1200 -320 0 0 {name=p3 lab=vbnc}
C {lab_pin.sym} -1200 -320 0 0 {name=l3 lab=vbnc}
C {ipin.sym} -1200 -280 0 0 {name=p4 lab=vbpl}
C {lab_pin.sym} -1200 -280 0 0 {name=l4 lab=vbpl}
C {ipin.sym} -1200 -240 0 0 {name=p5 lab=vbplc}
C {lab_pin.sym} -1200 -240 0 0 {name=l5 lab=vbplc}
C {iopin.sym} -1200 -200 0 0 {name=p6 lab=vref}
C {lab_pin.sym} -1200 -200 0 0 {name=l6 lab=vref}
C {ipin.sym} -1200 -160 0 0 {name=p7 lab=rst}
C {lab_pin.sym} -1200 -160 0 0 {name=l7 lab=rst}
C {iopin.sym} -1200 -120 0 0 {name=p8 lab=vin}
C {lab_pin.sym} -1200 -120 0 0 {name=l8 lab=vin}
C {iopin.sym} -1200 -80 0 0 {name=p9 lab=vout}
C {lab_pin.sym} -1200 -80 0 0 {name=l9 lab=vout}
T {integrator} -40 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MIN w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l10 lab=na}
C {lab_pin.sym} -20 -400 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 20 -370 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l13 lab=vss}
T {input, wide for a low vin and 17 uS/uA} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -400 0 0 {name=MCN w=16u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l14 lab=vout}
C {lab_pin.sym} 300 -400 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 340 -370 0 1 {name=l16 lab=na}
C {lab_pin.sym} 340 -400 0 1 {name=l17 lab=vss}
T {cascode, low vgs so that gn stays below tn} 380 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -400 0 0 {name=MLP w=44u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 660 -370 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=vbpl}
C {lab_pin.sym} 660 -400 0 1 {name=l21 lab=vdd}
T {load, 44x the vbpl diode, 38 uA at its lower vsd} 700 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -400 0 0 {name=MCP w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l22 lab=nb}
C {lab_pin.sym} 980 -370 0 1 {name=l23 lab=vout}
C {lab_pin.sym} 940 -400 0 0 {name=l24 lab=vbplc}
C {lab_pin.sym} 980 -400 0 1 {name=l25 lab=vdd}
T {nmos cascode boost} -40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MBN1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l26 lab=tn}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=gn}
C {lab_pin.sym} -20 0 0 0 {name=l28 lab=na}
C {lab_pin.sym} 20 0 0 1 {name=l29 lab=vdd}
T {bulk on vdd raises vsg and leaves room for gn} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MBN2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l30 lab=tn}
C {lab_pin.sym} 340 30 0 1 {name=l31 lab=dn}
C {lab_pin.sym} 300 0 0 0 {name=l32 lab=vbnc}
C {lab_pin.sym} 340 0 0 1 {name=l33 lab=vdd}
T {vbnc sets the input drain} 380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MBN3 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l34 lab=dn}
C {lab_pin.sym} 620 0 0 0 {name=l35 lab=dn}
C {lab_pin.sym} 660 30 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MBN4 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l38 lab=gn}
C {lab_pin.sym} 940 0 0 0 {name=l39 lab=dn}
C {lab_pin.sym} 980 30 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MBN5 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1300 30 0 1 {name=l43 lab=tn}
C {lab_pin.sym} 1260 0 0 0 {name=l44 lab=vbpl}
C {lab_pin.sym} 1300 0 0 1 {name=l45 lab=vdd}
T {2 uA, slews gn against the cascode cgd} 1340 -60 0 0 0.2 0.2 {}
T {feedback capacitor} 1760 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=CF w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 0 {name=l46 lab=vin}
C {lab_pin.sym} 1800 -370 0 0 {name=l47 lab=plate}
T {cf, one 300 fF unit, top plate on vin} 1860 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -400 0 0 {name=CFT w=3.65u l=3.65u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 0 {name=l46t lab=vin}
C {lab_pin.sym} 2100 -370 0 0 {name=l47t lab=plate}
T {cf trim, 20 fF centres the gain at tt on the extracted core} 2160 -460 0 0 0.2 0.2 {}
T {reset switches} 1760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MS1N w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l48 lab=vin}
C {lab_pin.sym} 1780 0 0 0 {name=l49 lab=s12}
C {lab_pin.sym} 1820 30 0 1 {name=l50 lab=vout}
C {lab_pin.sym} 1820 0 0 1 {name=l51 lab=vss}
T {nmos alone, vin stays below 0.45 V} 1860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 0 0 0 {name=MS1D w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l52 lab=vin}
C {lab_pin.sym} 2100 0 0 0 {name=l53 lab=s12_b}
C {lab_pin.sym} 2140 30 0 1 {name=l54 lab=vin}
C {lab_pin.sym} 2140 0 0 1 {name=l55 lab=vss}
T {half-size dummy takes back the channel charge of s1} 2180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MS2N w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l56 lab=plate}
C {lab_pin.sym} 1780 200 0 0 {name=l57 lab=s12}
C {lab_pin.sym} 1820 230 0 1 {name=l58 lab=vref}
C {lab_pin.sym} 1820 200 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 200 0 0 {name=MS2P w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 1 {name=l60 lab=vref}
C {lab_pin.sym} 2140 230 0 1 {name=l61 lab=plate}
C {lab_pin.sym} 2100 200 0 0 {name=l62 lab=s12_b}
C {lab_pin.sym} 2140 200 0 1 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MS0N w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l64 lab=plate}
C {lab_pin.sym} 1780 400 0 0 {name=l65 lab=s0}
C {lab_pin.sym} 1820 430 0 1 {name=l66 lab=vout}
C {lab_pin.sym} 1820 400 0 1 {name=l67 lab=vss}
T {ron at most 1.9k over 0.2 to 0.7 V at ss_cold} 1860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 400 0 0 {name=MS0P w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 370 0 1 {name=l68 lab=vout}
C {lab_pin.sym} 2140 430 0 1 {name=l69 lab=plate}
C {lab_pin.sym} 2100 400 0 0 {name=l70 lab=s0_b}
C {lab_pin.sym} 2140 400 0 1 {name=l71 lab=vdd}
T {switch drivers} 1760 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MI1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1820 730 0 1 {name=l73 lab=rst_b}
C {lab_pin.sym} 1780 700 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 1820 700 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 700 0 0 {name=MI1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 670 0 1 {name=l76 lab=rst_b}
C {lab_pin.sym} 2100 700 0 0 {name=l77 lab=rst}
C {lab_pin.sym} 2140 730 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2140 700 0 1 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 700 0 0 {name=MI2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 670 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 2460 730 0 1 {name=l81 lab=rst_i}
C {lab_pin.sym} 2420 700 0 0 {name=l82 lab=rst_b}
C {lab_pin.sym} 2460 700 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 700 0 0 {name=MI2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 670 0 1 {name=l84 lab=rst_i}
C {lab_pin.sym} 2740 700 0 0 {name=l85 lab=rst_b}
C {lab_pin.sym} 2780 730 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2780 700 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MI3P w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1820 930 0 1 {name=l89 lab=dly1}
C {lab_pin.sym} 1780 900 0 0 {name=l90 lab=rst_i}
C {lab_pin.sym} 1820 900 0 1 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 900 0 0 {name=MI3N w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 870 0 1 {name=l92 lab=dly1}
C {lab_pin.sym} 2100 900 0 0 {name=l93 lab=rst_i}
C {lab_pin.sym} 2140 930 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2140 900 0 1 {name=l95 lab=vss}
T {long inverters set the gap between s1, s2 and s0} 1380 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 900 0 0 {name=MI4P w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 870 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 2460 930 0 1 {name=l97 lab=dly2}
C {lab_pin.sym} 2420 900 0 0 {name=l98 lab=dly1}
C {lab_pin.sym} 2460 900 0 1 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 900 0 0 {name=MI4N w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 870 0 1 {name=l100 lab=dly2}
C {lab_pin.sym} 2740 900 0 0 {name=l101 lab=dly1}
C {lab_pin.sym} 2780 930 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 2780 900 0 1 {name=l103 lab=vss}
T {s1 and s2 close late and open at once} 1380 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MNA1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1820 1130 0 1 {name=l105 lab=s12_b}
C {lab_pin.sym} 1780 1100 0 0 {name=l106 lab=rst_i}
C {lab_pin.sym} 1820 1100 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1100 0 0 {name=MNA2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1070 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 2140 1130 0 1 {name=l109 lab=s12_b}
C {lab_pin.sym} 2100 1100 0 0 {name=l110 lab=dly2}
C {lab_pin.sym} 2140 1100 0 1 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1100 0 0 {name=MNA3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1070 0 1 {name=l112 lab=s12_b}
C {lab_pin.sym} 2420 1100 0 0 {name=l113 lab=rst_i}
C {lab_pin.sym} 2460 1130 0 1 {name=l114 lab=nand}
C {lab_pin.sym} 2460 1100 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 1100 0 0 {name=MNA4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1070 0 1 {name=l116 lab=nand}
C {lab_pin.sym} 2740 1100 0 0 {name=l117 lab=dly2}
C {lab_pin.sym} 2780 1130 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2780 1100 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1100 0 0 {name=MI5P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1070 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 3100 1130 0 1 {name=l121 lab=s12}
C {lab_pin.sym} 3060 1100 0 0 {name=l122 lab=s12_b}
C {lab_pin.sym} 3100 1100 0 1 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1100 0 0 {name=MI5N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1070 0 1 {name=l124 lab=s12}
C {lab_pin.sym} 3380 1100 0 0 {name=l125 lab=s12_b}
C {lab_pin.sym} 3420 1130 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 3420 1100 0 1 {name=l127 lab=vss}
T {s0 closes late and opens at once} 1380 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=MNO1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1820 1330 0 1 {name=l129 lab=nor}
C {lab_pin.sym} 1780 1300 0 0 {name=l130 lab=rst_i}
C {lab_pin.sym} 1820 1300 0 1 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1300 0 0 {name=MNO2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1270 0 1 {name=l132 lab=nor}
C {lab_pin.sym} 2140 1330 0 1 {name=l133 lab=s0}
C {lab_pin.sym} 2100 1300 0 0 {name=l134 lab=dly2}
C {lab_pin.sym} 2140 1300 0 1 {name=l135 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1300 0 0 {name=MNO3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 1270 0 1 {name=l136 lab=s0}
C {lab_pin.sym} 2420 1300 0 0 {name=l137 lab=rst_i}
C {lab_pin.sym} 2460 1330 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2460 1300 0 1 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 1300 0 0 {name=MNO4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1270 0 1 {name=l140 lab=s0}
C {lab_pin.sym} 2740 1300 0 0 {name=l141 lab=dly2}
C {lab_pin.sym} 2780 1330 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2780 1300 0 1 {name=l143 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1300 0 0 {name=MI6P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1270 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 3100 1330 0 1 {name=l145 lab=s0_b}
C {lab_pin.sym} 3060 1300 0 0 {name=l146 lab=s0}
C {lab_pin.sym} 3100 1300 0 1 {name=l147 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1300 0 0 {name=MI6N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1270 0 1 {name=l148 lab=s0_b}
C {lab_pin.sym} 3380 1300 0 0 {name=l149 lab=s0}
C {lab_pin.sym} 3420 1330 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 3420 1300 0 1 {name=l151 lab=vss}
