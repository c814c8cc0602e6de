v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -120 0 0 {name=p3 lab=vbp}
C {ipin.sym} -1400 -80 0 0 {name=p4 lab=vbp_hi}
C {ipin.sym} -1400 -40 0 0 {name=p5 lab=vbpc}
C {ipin.sym} -1400 0 0 0 {name=p6 lab=ramp_on}
C {iopin.sym} -1400 40 0 0 {name=p7 lab=vin}
T {unit sources and cascodes} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS1 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vdd}
T {unit source, 9 um2 for 0.6% sigma} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l12 lab=c1}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 20 200 0 0 {name=l15 lab=vdd}
T {unit cascode} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MS2 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l17 lab=c2}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 220 0 0 0 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MC2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l20 lab=c2}
C {lab_pin.sym} 220 230 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 220 200 0 0 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MS3 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l25 lab=c3}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 420 0 0 0 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MC3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l28 lab=c3}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 420 200 0 0 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MS4 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l33 lab=c4}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 620 0 0 0 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MC4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l36 lab=c4}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 620 200 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MS5 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l41 lab=c5}
C {lab_pin.sym} 780 0 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MC5 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l44 lab=c5}
C {lab_pin.sym} 820 230 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 780 200 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 820 200 0 0 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MS6 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l49 lab=c6}
C {lab_pin.sym} 980 0 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 1020 0 0 0 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MC6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l52 lab=c6}
C {lab_pin.sym} 1020 230 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 980 200 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} 1020 200 0 0 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MS7 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1220 30 0 0 {name=l57 lab=c7}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 1220 0 0 0 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MC7 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l60 lab=c7}
C {lab_pin.sym} 1220 230 0 0 {name=l61 lab=tail}
C {lab_pin.sym} 1180 200 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 1220 200 0 0 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MS8 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l65 lab=c8}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 1420 0 0 0 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MC8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l68 lab=c8}
C {lab_pin.sym} 1420 230 0 0 {name=l69 lab=tail}
C {lab_pin.sym} 1380 200 0 0 {name=l70 lab=vbpc}
C {lab_pin.sym} 1420 200 0 0 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MS9 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l73 lab=c9}
C {lab_pin.sym} 1580 0 0 0 {name=l74 lab=vbp_hi}
C {lab_pin.sym} 1620 0 0 0 {name=l75 lab=vdd}
T {range b turns these off through vbp_hi} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MC9 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l76 lab=c9}
C {lab_pin.sym} 1620 230 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 1580 200 0 0 {name=l78 lab=vbpc}
C {lab_pin.sym} 1620 200 0 0 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS10 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l81 lab=c10}
C {lab_pin.sym} 1780 0 0 0 {name=l82 lab=vbp_hi}
C {lab_pin.sym} 1820 0 0 0 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MC10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l84 lab=c10}
C {lab_pin.sym} 1820 230 0 0 {name=l85 lab=tail}
C {lab_pin.sym} 1780 200 0 0 {name=l86 lab=vbpc}
C {lab_pin.sym} 1820 200 0 0 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MS11 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l89 lab=c11}
C {lab_pin.sym} 1980 0 0 0 {name=l90 lab=vbp_hi}
C {lab_pin.sym} 2020 0 0 0 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MC11 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l92 lab=c11}
C {lab_pin.sym} 2020 230 0 0 {name=l93 lab=tail}
C {lab_pin.sym} 1980 200 0 0 {name=l94 lab=vbpc}
C {lab_pin.sym} 2020 200 0 0 {name=l95 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MS12 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 2220 30 0 0 {name=l97 lab=c12}
C {lab_pin.sym} 2180 0 0 0 {name=l98 lab=vbp_hi}
C {lab_pin.sym} 2220 0 0 0 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MC12 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l100 lab=c12}
C {lab_pin.sym} 2220 230 0 0 {name=l101 lab=tail}
C {lab_pin.sym} 2180 200 0 0 {name=l102 lab=vbpc}
C {lab_pin.sym} 2220 200 0 0 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MS13 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l105 lab=c13}
C {lab_pin.sym} 2380 0 0 0 {name=l106 lab=vbp_hi}
C {lab_pin.sym} 2420 0 0 0 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MC13 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l108 lab=c13}
C {lab_pin.sym} 2420 230 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 2380 200 0 0 {name=l110 lab=vbpc}
C {lab_pin.sym} 2420 200 0 0 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MS14 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 2620 30 0 0 {name=l113 lab=c14}
C {lab_pin.sym} 2580 0 0 0 {name=l114 lab=vbp_hi}
C {lab_pin.sym} 2620 0 0 0 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MC14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l116 lab=c14}
C {lab_pin.sym} 2620 230 0 0 {name=l117 lab=tail}
C {lab_pin.sym} 2580 200 0 0 {name=l118 lab=vbpc}
C {lab_pin.sym} 2620 200 0 0 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MS15 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 2820 30 0 0 {name=l121 lab=c15}
C {lab_pin.sym} 2780 0 0 0 {name=l122 lab=vbp_hi}
C {lab_pin.sym} 2820 0 0 0 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 200 0 0 {name=MC15 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l124 lab=c15}
C {lab_pin.sym} 2820 230 0 0 {name=l125 lab=tail}
C {lab_pin.sym} 2780 200 0 0 {name=l126 lab=vbpc}
C {lab_pin.sym} 2820 200 0 0 {name=l127 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MS16 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 3020 30 0 0 {name=l129 lab=c16}
C {lab_pin.sym} 2980 0 0 0 {name=l130 lab=vbp_hi}
C {lab_pin.sym} 3020 0 0 0 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MC16 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l132 lab=c16}
C {lab_pin.sym} 3020 230 0 0 {name=l133 lab=tail}
C {lab_pin.sym} 2980 200 0 0 {name=l134 lab=vbpc}
C {lab_pin.sym} 3020 200 0 0 {name=l135 lab=vdd}
T {steering pair and dump} 0 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MON l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l136 lab=tail}
C {lab_pin.sym} 20 480 0 0 {name=l137 lab=vin}
C {lab_pin.sym} -20 450 0 0 {name=l138 lab=gate_on}
C {lab_pin.sym} 20 450 0 0 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MOFF l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l140 lab=tail}
C {lab_pin.sym} 420 480 0 0 {name=l141 lab=dump}
C {lab_pin.sym} 380 450 0 0 {name=l142 lab=gate_off}
C {lab_pin.sym} 420 450 0 0 {name=l143 lab=vdd}
T {short l for a high vth, which keeps the pair saturated at ss_cold with the tail low enough for the cascodes} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MDUMP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l144 lab=dump}
C {lab_pin.sym} 380 700 0 0 {name=l145 lab=dump}
C {lab_pin.sym} 420 730 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l147 lab=vss}
T {vgs at 4 ua tracks vin (0.31 v tt, 0.38 v ss_cold, 0.25 v ff_hot)} 460 690 0 0 0.2 0.2 {}
T {input inverters and gate drivers} -1000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 300 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 270 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} -980 330 0 0 {name=l149 lab=on_b}
C {lab_pin.sym} -1020 300 0 0 {name=l150 lab=ramp_on}
C {lab_pin.sym} -980 300 0 0 {name=l151 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 400 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 370 0 0 {name=l152 lab=on_b}
C {lab_pin.sym} -1020 400 0 0 {name=l153 lab=ramp_on}
C {lab_pin.sym} -980 430 0 0 {name=l154 lab=vss}
C {lab_pin.sym} -980 400 0 0 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 300 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 270 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} -780 330 0 0 {name=l157 lab=on_x}
C {lab_pin.sym} -820 300 0 0 {name=l158 lab=on_b}
C {lab_pin.sym} -780 300 0 0 {name=l159 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 400 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 370 0 0 {name=l160 lab=on_x}
C {lab_pin.sym} -820 400 0 0 {name=l161 lab=on_b}
C {lab_pin.sym} -780 430 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -780 400 0 0 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 600 0 0 {name=MG1PA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 570 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} -980 630 0 0 {name=l165 lab=stack_on}
C {lab_pin.sym} -1020 600 0 0 {name=l166 lab=on_x}
C {lab_pin.sym} -980 600 0 0 {name=l167 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 700 0 0 {name=MG1PB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 670 0 0 {name=l168 lab=stack_on}
C {lab_pin.sym} -980 730 0 0 {name=l169 lab=gate_on}
C {lab_pin.sym} -1020 700 0 0 {name=l170 lab=gate_off}
C {lab_pin.sym} -980 700 0 0 {name=l171 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 800 0 0 {name=MG1NA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 770 0 0 {name=l172 lab=gate_on}
C {lab_pin.sym} -1020 800 0 0 {name=l173 lab=on_x}
C {lab_pin.sym} -980 830 0 0 {name=l174 lab=vss}
C {lab_pin.sym} -980 800 0 0 {name=l175 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 800 0 0 {name=MG1NB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -860 770 0 0 {name=l176 lab=gate_on}
C {lab_pin.sym} -900 800 0 0 {name=l177 lab=gate_off}
C {lab_pin.sym} -860 830 0 0 {name=l178 lab=vss}
C {lab_pin.sym} -860 800 0 0 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 600 0 0 {name=MG2PA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 570 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} -680 630 0 0 {name=l181 lab=stack_off}
C {lab_pin.sym} -720 600 0 0 {name=l182 lab=on_b}
C {lab_pin.sym} -680 600 0 0 {name=l183 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 700 0 0 {name=MG2PB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 670 0 0 {name=l184 lab=stack_off}
C {lab_pin.sym} -680 730 0 0 {name=l185 lab=gate_off}
C {lab_pin.sym} -720 700 0 0 {name=l186 lab=gate_on}
C {lab_pin.sym} -680 700 0 0 {name=l187 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 800 0 0 {name=MG2NA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 770 0 0 {name=l188 lab=gate_off}
C {lab_pin.sym} -720 800 0 0 {name=l189 lab=on_b}
C {lab_pin.sym} -680 830 0 0 {name=l190 lab=vss}
C {lab_pin.sym} -680 800 0 0 {name=l191 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 800 0 0 {name=MG2NB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 770 0 0 {name=l192 lab=gate_off}
C {lab_pin.sym} -600 800 0 0 {name=l193 lab=gate_on}
C {lab_pin.sym} -560 830 0 0 {name=l194 lab=vss}
C {lab_pin.sym} -560 800 0 0 {name=l195 lab=vss}
T {in the cross-coupled nor pair a gate rises only after the other has fallen, so the tail never floats} -1000 900 0 0 0.2 0.2 {}
