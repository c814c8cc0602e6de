v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 160 0 0 {name=p5 lab=inn}
C {opin.sym} -300 200 0 0 {name=p6 lab=out}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vbnp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCK1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MCK1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MCK2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=clki}
C {lab_pin.sym} 240 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 280 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 160 0 0 {name=MCK2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l13 lab=clki}
C {lab_pin.sym} 240 160 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 280 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 280 160 0 0 {name=l16 lab=vdd}
T {drives the latch tail and four reset gates} 300 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=MPTAIL l=4u w=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l25 lab=ptail}
C {lab_pin.sym} 500 320 0 0 {name=l26 lab=vbnp}
C {lab_pin.sym} 540 350 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l28 lab=vss}
T {six 0.5 uA units on vbnp, 3 uA, as much as the triode loads take at ss_cold} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MPINP l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l29 lab=casn}
C {lab_pin.sym} 760 0 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 800 30 0 0 {name=l31 lab=ptail}
C {lab_pin.sym} 800 0 0 0 {name=l32 lab=vss}
T {20 um2 for 1.2 mv sigma, weak inversion keeps ptail near 0.3 v} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MPINN l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l33 lab=casp}
C {lab_pin.sym} 1020 0 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1060 30 0 0 {name=l35 lab=ptail}
C {lab_pin.sym} 1060 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 320 0 0 {name=MPCASN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l37 lab=ampn}
C {lab_pin.sym} 760 320 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 800 350 0 0 {name=l39 lab=casn}
C {lab_pin.sym} 800 320 0 0 {name=l40 lab=vss}
T {gate on vdd, keeps the latch kick off the input drains and so off inp} 820 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MPCASP l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l41 lab=ampp}
C {lab_pin.sym} 1020 320 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1060 350 0 0 {name=l43 lab=casp}
C {lab_pin.sym} 1060 320 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=MPLOADN l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=l45 lab=ampn}
C {lab_pin.sym} 760 480 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 800 450 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 800 480 0 0 {name=l48 lab=vdd}
T {triode loads with gate on vss, gain 5 to 7 and 68 mhz over corners} 820 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 480 0 0 {name=MPLOADP l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 510 0 0 {name=l49 lab=ampp}
C {lab_pin.sym} 1020 480 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1060 450 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1060 480 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MTAIL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 1280 0 0 0 {name=l54 lab=clki}
C {lab_pin.sym} 1320 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MINP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l57 lab=xp}
C {lab_pin.sym} 1540 0 0 0 {name=l58 lab=ampp}
C {lab_pin.sym} 1580 30 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l60 lab=vss}
T {1 um2 is enough behind the preamplifier gain} 1600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MINN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l61 lab=xn}
C {lab_pin.sym} 1800 0 0 0 {name=l62 lab=ampn}
C {lab_pin.sym} 1840 30 0 0 {name=l63 lab=tail}
C {lab_pin.sym} 1840 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 160 0 0 {name=MLATP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 130 0 0 {name=l65 lab=lp}
C {lab_pin.sym} 1540 160 0 0 {name=l66 lab=ln}
C {lab_pin.sym} 1580 190 0 0 {name=l67 lab=xp}
C {lab_pin.sym} 1580 160 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 160 0 0 {name=MLATN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 130 0 0 {name=l69 lab=ln}
C {lab_pin.sym} 1800 160 0 0 {name=l70 lab=lp}
C {lab_pin.sym} 1840 190 0 0 {name=l71 lab=xn}
C {lab_pin.sym} 1840 160 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=MLOADP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 0 {name=l73 lab=lp}
C {lab_pin.sym} 1540 320 0 0 {name=l74 lab=ln}
C {lab_pin.sym} 1580 290 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1580 320 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 320 0 0 {name=MLOADN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 350 0 0 {name=l77 lab=ln}
C {lab_pin.sym} 1800 320 0 0 {name=l78 lab=lp}
C {lab_pin.sym} 1840 290 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1840 320 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MRSTLP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 30 0 0 {name=l81 lab=lp}
C {lab_pin.sym} 2060 0 0 0 {name=l82 lab=clki}
C {lab_pin.sym} 2100 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 160 0 0 {name=MRSTLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 190 0 0 {name=l85 lab=ln}
C {lab_pin.sym} 2060 160 0 0 {name=l86 lab=clki}
C {lab_pin.sym} 2100 130 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 2100 160 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 0 0 0 {name=MRSTXP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 30 0 0 {name=l89 lab=xp}
C {lab_pin.sym} 2320 0 0 0 {name=l90 lab=clki}
C {lab_pin.sym} 2360 -30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2360 0 0 0 {name=l92 lab=vdd}
T {equal reset devices and a fast clki edge keep the last decision from biasing the next} 2380 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 160 0 0 {name=MRSTXN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 190 0 0 {name=l93 lab=xn}
C {lab_pin.sym} 2320 160 0 0 {name=l94 lab=clki}
C {lab_pin.sym} 2360 130 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2360 160 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MSPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l97 lab=sp}
C {lab_pin.sym} 2580 0 0 0 {name=l98 lab=lp}
C {lab_pin.sym} 2620 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2620 0 0 0 {name=l100 lab=vss}
T {equal loads on lp and ln whatever the held state} 2640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 160 0 0 {name=MSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 190 0 0 {name=l101 lab=sp}
C {lab_pin.sym} 2580 160 0 0 {name=l102 lab=lp}
C {lab_pin.sym} 2620 130 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2620 160 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 320 0 0 {name=MSNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 290 0 0 {name=l105 lab=sn}
C {lab_pin.sym} 2580 320 0 0 {name=l106 lab=ln}
C {lab_pin.sym} 2620 350 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2620 320 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 480 0 0 {name=MSNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 510 0 0 {name=l109 lab=sn}
C {lab_pin.sym} 2580 480 0 0 {name=l110 lab=ln}
C {lab_pin.sym} 2620 450 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2620 480 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 0 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 -30 0 0 {name=l113 lab=q}
C {lab_pin.sym} 2840 0 0 0 {name=l114 lab=sn}
C {lab_pin.sym} 2880 30 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2880 0 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 160 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 130 0 0 {name=l117 lab=q}
C {lab_pin.sym} 2840 160 0 0 {name=l118 lab=clear}
C {lab_pin.sym} 2880 190 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2880 160 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 320 0 0 {name=MQN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 290 0 0 {name=l121 lab=q}
C {lab_pin.sym} 2840 320 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 2880 350 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2880 320 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 30 0 0 {name=l125 lab=qmid1}
C {lab_pin.sym} 3100 0 0 0 {name=l126 lab=sn}
C {lab_pin.sym} 3140 -30 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 3140 0 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 160 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 190 0 0 {name=l129 lab=qmid2}
C {lab_pin.sym} 3100 160 0 0 {name=l130 lab=clear}
C {lab_pin.sym} 3140 130 0 0 {name=l131 lab=qmid1}
C {lab_pin.sym} 3140 160 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 320 0 0 {name=MQP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 350 0 0 {name=l133 lab=q}
C {lab_pin.sym} 3100 320 0 0 {name=l134 lab=qb}
C {lab_pin.sym} 3140 290 0 0 {name=l135 lab=qmid2}
C {lab_pin.sym} 3140 320 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 0 0 0 {name=MQBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l137 lab=qb}
C {lab_pin.sym} 3360 0 0 0 {name=l138 lab=sp}
C {lab_pin.sym} 3400 30 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 3400 0 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 160 0 0 {name=MQBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3400 130 0 0 {name=l141 lab=qb}
C {lab_pin.sym} 3360 160 0 0 {name=l142 lab=q}
C {lab_pin.sym} 3400 190 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3400 160 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 320 0 0 {name=MQBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 350 0 0 {name=l145 lab=qbmid}
C {lab_pin.sym} 3360 320 0 0 {name=l146 lab=sp}
C {lab_pin.sym} 3400 290 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 3400 320 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 480 0 0 {name=MQBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3400 510 0 0 {name=l149 lab=qb}
C {lab_pin.sym} 3360 480 0 0 {name=l150 lab=q}
C {lab_pin.sym} 3400 450 0 0 {name=l151 lab=qbmid}
C {lab_pin.sym} 3400 480 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 0 0 0 {name=MOUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 0 {name=l153 lab=out}
C {lab_pin.sym} 3620 0 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 3660 30 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 3660 0 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 160 0 0 {name=MOUTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3660 190 0 0 {name=l157 lab=out}
C {lab_pin.sym} 3620 160 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 3660 130 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 3660 160 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=MCHG l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 30 0 0 {name=l161 lab=act}
C {lab_pin.sym} 3880 0 0 0 {name=l162 lab=clkb}
C {lab_pin.sym} 3920 -30 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 3920 0 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 160 0 0 {name=MCLK l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 130 0 0 {name=l165 lab=act}
C {lab_pin.sym} 3880 160 0 0 {name=l166 lab=vbnp}
C {lab_pin.sym} 3920 190 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 3920 160 0 0 {name=l168 lab=vss}
T {one 0.5 uA unit on vbnp, so the timer follows iref and not the leakage} 3940 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 0 0 0 {name=MCLRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 -30 0 0 {name=l177 lab=clear}
C {lab_pin.sym} 4140 0 0 0 {name=l178 lab=act}
C {lab_pin.sym} 4180 30 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 4180 0 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 160 0 0 {name=MCLRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 190 0 0 {name=l181 lab=clear}
C {lab_pin.sym} 4140 160 0 0 {name=l182 lab=act}
C {lab_pin.sym} 4180 130 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 4180 160 0 0 {name=l184 lab=vdd}
T {clock buffer} 0 -140 0 0 0.3 0.3 {}
T {preamplifier} 520 -140 0 0 0.3 0.3 {}
T {strongarm latch} 1300 -140 0 0 0.3 0.3 {}
T {sr latch with clear} 2600 -140 0 0 0.3 0.3 {}
T {clock activity timer} 3900 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3900 480 0 0 {name=CACT model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 450 0 0 {name=l185 lab=act}
C {lab_pin.sym} 3900 510 0 0 {name=l186 lab=vss}
T {act crosses the clear threshold some 25 ns after the last clock} 3940 420 0 0 0.2 0.2 {}
