v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -120 0 0 {name=p3 lab=vbp}
C {ipin.sym} -700 -80 0 0 {name=p4 lab=vbp_hi}
C {ipin.sym} -700 -40 0 0 {name=p5 lab=vbpc}
C {ipin.sym} -700 0 0 0 {name=p6 lab=ramp_on}
C {iopin.sym} -700 40 0 0 {name=p7 lab=vin}
T {unit sources and cascodes} -60 -260 0 0 0.2 0.2 {}
T {unit source, 9 um2 for 0.6% sigma} -100 -110 0 1 0.2 0.2 {}
T {unit cascode} -100 -10 0 1 0.2 0.2 {}
T {range b turns these off through vbp_hi} 1560 -230 0 0 0.2 0.2 {}
T {steering pair and dump} 1700 120 0 0 0.2 0.2 {}
T {short l for a high vth, which keeps the pair saturated at ss_cold with the tail low enough for the cascodes} 1760 215 0 0 0.2 0.2 {}
T {vgs at 4 ua tracks vin (0.31 v tt, 0.38 v ss_cold, 0.25 v ff_hot)} 1540 370 0 0 0.2 0.2 {}
T {input inverters and gate drivers} -1500 140 0 0 0.2 0.2 {}
T {in the cross-coupled nor pair a gate rises only after the other has fallen, so the tail never floats} -1040 640 0 0 0.2 0.2 {}
N -60 -180 20 -180 {lab=vdd}
N 20 -180 100 -180 {lab=vdd}
N 100 -180 220 -180 {lab=vdd}
N 220 -180 300 -180 {lab=vdd}
N 300 -180 420 -180 {lab=vdd}
N 420 -180 500 -180 {lab=vdd}
N 500 -180 620 -180 {lab=vdd}
N 620 -180 700 -180 {lab=vdd}
N 700 -180 820 -180 {lab=vdd}
N 820 -180 900 -180 {lab=vdd}
N 900 -180 1020 -180 {lab=vdd}
N 1020 -180 1100 -180 {lab=vdd}
N 1100 -180 1220 -180 {lab=vdd}
N 1220 -180 1300 -180 {lab=vdd}
N 1300 -180 1420 -180 {lab=vdd}
N 1420 -180 1500 -180 {lab=vdd}
N 1500 -180 1620 -180 {lab=vdd}
N 1620 -180 1700 -180 {lab=vdd}
N 1700 -180 1820 -180 {lab=vdd}
N 1820 -180 1900 -180 {lab=vdd}
N 1900 -180 2020 -180 {lab=vdd}
N 2020 -180 2100 -180 {lab=vdd}
N 2100 -180 2220 -180 {lab=vdd}
N 2220 -180 2300 -180 {lab=vdd}
N 2300 -180 2420 -180 {lab=vdd}
N 2420 -180 2500 -180 {lab=vdd}
N 2500 -180 2620 -180 {lab=vdd}
N 2620 -180 2700 -180 {lab=vdd}
N 2700 -180 2820 -180 {lab=vdd}
N 2820 -180 2900 -180 {lab=vdd}
N 2900 -180 3020 -180 {lab=vdd}
N 3020 -180 3100 -180 {lab=vdd}
N 20 -180 20 -130 {lab=vdd}
N 20 -100 100 -100 {lab=vdd}
N 100 -180 100 -100 {lab=vdd}
N 20 0 100 0 {lab=vdd}
N 100 -100 100 0 {lab=vdd}
N 20 -70 20 -50 {lab=c1}
N 20 -50 20 -30 {lab=c1}
N 20 30 20 80 {lab=tail}
N 220 -180 220 -130 {lab=vdd}
N 220 -100 300 -100 {lab=vdd}
N 300 -180 300 -100 {lab=vdd}
N 220 0 300 0 {lab=vdd}
N 300 -100 300 0 {lab=vdd}
N 220 -70 220 -50 {lab=c2}
N 220 -50 220 -30 {lab=c2}
N 220 30 220 80 {lab=tail}
N 420 -180 420 -130 {lab=vdd}
N 420 -100 500 -100 {lab=vdd}
N 500 -180 500 -100 {lab=vdd}
N 420 0 500 0 {lab=vdd}
N 500 -100 500 0 {lab=vdd}
N 420 -70 420 -50 {lab=c3}
N 420 -50 420 -30 {lab=c3}
N 420 30 420 80 {lab=tail}
N 620 -180 620 -130 {lab=vdd}
N 620 -100 700 -100 {lab=vdd}
N 700 -180 700 -100 {lab=vdd}
N 620 0 700 0 {lab=vdd}
N 700 -100 700 0 {lab=vdd}
N 620 -70 620 -50 {lab=c4}
N 620 -50 620 -30 {lab=c4}
N 620 30 620 80 {lab=tail}
N 820 -180 820 -130 {lab=vdd}
N 820 -100 900 -100 {lab=vdd}
N 900 -180 900 -100 {lab=vdd}
N 820 0 900 0 {lab=vdd}
N 900 -100 900 0 {lab=vdd}
N 820 -70 820 -50 {lab=c5}
N 820 -50 820 -30 {lab=c5}
N 820 30 820 80 {lab=tail}
N 1020 -180 1020 -130 {lab=vdd}
N 1020 -100 1100 -100 {lab=vdd}
N 1100 -180 1100 -100 {lab=vdd}
N 1020 0 1100 0 {lab=vdd}
N 1100 -100 1100 0 {lab=vdd}
N 1020 -70 1020 -50 {lab=c6}
N 1020 -50 1020 -30 {lab=c6}
N 1020 30 1020 80 {lab=tail}
N 1220 -180 1220 -130 {lab=vdd}
N 1220 -100 1300 -100 {lab=vdd}
N 1300 -180 1300 -100 {lab=vdd}
N 1220 0 1300 0 {lab=vdd}
N 1300 -100 1300 0 {lab=vdd}
N 1220 -70 1220 -50 {lab=c7}
N 1220 -50 1220 -30 {lab=c7}
N 1220 30 1220 80 {lab=tail}
N 1420 -180 1420 -130 {lab=vdd}
N 1420 -100 1500 -100 {lab=vdd}
N 1500 -180 1500 -100 {lab=vdd}
N 1420 0 1500 0 {lab=vdd}
N 1500 -100 1500 0 {lab=vdd}
N 1420 -70 1420 -50 {lab=c8}
N 1420 -50 1420 -30 {lab=c8}
N 1420 30 1420 80 {lab=tail}
N 1620 -180 1620 -130 {lab=vdd}
N 1620 -100 1700 -100 {lab=vdd}
N 1700 -180 1700 -100 {lab=vdd}
N 1620 0 1700 0 {lab=vdd}
N 1700 -100 1700 0 {lab=vdd}
N 1620 -70 1620 -50 {lab=c9}
N 1620 -50 1620 -30 {lab=c9}
N 1620 30 1620 80 {lab=tail}
N 1820 -180 1820 -130 {lab=vdd}
N 1820 -100 1900 -100 {lab=vdd}
N 1900 -180 1900 -100 {lab=vdd}
N 1820 0 1900 0 {lab=vdd}
N 1900 -100 1900 0 {lab=vdd}
N 1820 -70 1820 -50 {lab=c10}
N 1820 -50 1820 -30 {lab=c10}
N 1820 30 1820 80 {lab=tail}
N 2020 -180 2020 -130 {lab=vdd}
N 2020 -100 2100 -100 {lab=vdd}
N 2100 -180 2100 -100 {lab=vdd}
N 2020 0 2100 0 {lab=vdd}
N 2100 -100 2100 0 {lab=vdd}
N 2020 -70 2020 -50 {lab=c11}
N 2020 -50 2020 -30 {lab=c11}
N 2020 30 2020 80 {lab=tail}
N 2220 -180 2220 -130 {lab=vdd}
N 2220 -100 2300 -100 {lab=vdd}
N 2300 -180 2300 -100 {lab=vdd}
N 2220 0 2300 0 {lab=vdd}
N 2300 -100 2300 0 {lab=vdd}
N 2220 -70 2220 -50 {lab=c12}
N 2220 -50 2220 -30 {lab=c12}
N 2220 30 2220 80 {lab=tail}
N 2420 -180 2420 -130 {lab=vdd}
N 2420 -100 2500 -100 {lab=vdd}
N 2500 -180 2500 -100 {lab=vdd}
N 2420 0 2500 0 {lab=vdd}
N 2500 -100 2500 0 {lab=vdd}
N 2420 -70 2420 -50 {lab=c13}
N 2420 -50 2420 -30 {lab=c13}
N 2420 30 2420 80 {lab=tail}
N 2620 -180 2620 -130 {lab=vdd}
N 2620 -100 2700 -100 {lab=vdd}
N 2700 -180 2700 -100 {lab=vdd}
N 2620 0 2700 0 {lab=vdd}
N 2700 -100 2700 0 {lab=vdd}
N 2620 -70 2620 -50 {lab=c14}
N 2620 -50 2620 -30 {lab=c14}
N 2620 30 2620 80 {lab=tail}
N 2820 -180 2820 -130 {lab=vdd}
N 2820 -100 2900 -100 {lab=vdd}
N 2900 -180 2900 -100 {lab=vdd}
N 2820 0 2900 0 {lab=vdd}
N 2900 -100 2900 0 {lab=vdd}
N 2820 -70 2820 -50 {lab=c15}
N 2820 -50 2820 -30 {lab=c15}
N 2820 30 2820 80 {lab=tail}
N 3020 -180 3020 -130 {lab=vdd}
N 3020 -100 3100 -100 {lab=vdd}
N 3100 -180 3100 -100 {lab=vdd}
N 3020 0 3100 0 {lab=vdd}
N 3100 -100 3100 0 {lab=vdd}
N 3020 -70 3020 -50 {lab=c16}
N 3020 -50 3020 -30 {lab=c16}
N 3020 30 3020 80 {lab=tail}
N 20 80 120 80 {lab=tail}
N 120 80 220 80 {lab=tail}
N 220 80 420 80 {lab=tail}
N 420 80 620 80 {lab=tail}
N 620 80 820 80 {lab=tail}
N 820 80 1020 80 {lab=tail}
N 1020 80 1220 80 {lab=tail}
N 1220 80 1420 80 {lab=tail}
N 1420 80 1620 80 {lab=tail}
N 1620 80 1820 80 {lab=tail}
N 1820 80 2020 80 {lab=tail}
N 2020 80 2220 80 {lab=tail}
N 2220 80 2420 80 {lab=tail}
N 2420 80 2620 80 {lab=tail}
N 2620 80 2820 80 {lab=tail}
N 2820 80 3020 80 {lab=tail}
N 1420 80 1420 190 {lab=tail}
N 1620 80 1620 190 {lab=tail}
N 1420 220 1520 220 {lab=vdd}
N 1520 220 1620 220 {lab=vdd}
N 1620 250 1620 320 {lab=vin}
N 1620 320 1760 320 {lab=vin}
N 1420 250 1420 300 {lab=dump}
N 1420 300 1420 350 {lab=dump}
N 1340 300 1390 300 {lab=dump}
N 1390 300 1420 300 {lab=dump}
N 1340 300 1340 380 {lab=dump}
N 1340 380 1380 380 {lab=dump}
N 1300 460 1420 460 {lab=vss}
N 1420 460 1500 460 {lab=vss}
N 1420 410 1420 460 {lab=vss}
N 1420 380 1500 380 {lab=vss}
N 1500 380 1500 460 {lab=vss}
N -1500 200 -1380 200 {lab=vdd}
N -1380 200 -1300 200 {lab=vdd}
N -1300 200 -1180 200 {lab=vdd}
N -1180 200 -1100 200 {lab=vdd}
N -1100 200 -880 200 {lab=vdd}
N -880 200 -800 200 {lab=vdd}
N -800 200 -380 200 {lab=vdd}
N -380 200 -300 200 {lab=vdd}
N -1500 600 -1380 600 {lab=vss}
N -1380 600 -1300 600 {lab=vss}
N -1300 600 -1180 600 {lab=vss}
N -1180 600 -1100 600 {lab=vss}
N -1100 600 -880 600 {lab=vss}
N -880 600 -800 600 {lab=vss}
N -800 600 -680 600 {lab=vss}
N -680 600 -600 600 {lab=vss}
N -600 600 -380 600 {lab=vss}
N -380 600 -300 600 {lab=vss}
N -300 600 -180 600 {lab=vss}
N -180 600 -100 600 {lab=vss}
N -1500 400 -1460 400 {lab=ramp_on}
N -1380 200 -1380 250 {lab=vdd}
N -1380 550 -1380 600 {lab=vss}
N -1380 280 -1300 280 {lab=vdd}
N -1300 200 -1300 280 {lab=vdd}
N -1380 520 -1300 520 {lab=vss}
N -1300 520 -1300 600 {lab=vss}
N -1460 280 -1420 280 {lab=ramp_on}
N -1460 280 -1460 400 {lab=ramp_on}
N -1460 400 -1460 520 {lab=ramp_on}
N -1460 520 -1420 520 {lab=ramp_on}
N -1380 310 -1380 400 {lab=on_b}
N -1380 400 -1380 490 {lab=on_b}
N -1380 400 -1320 400 {lab=on_b}
N -1320 400 -1260 400 {lab=on_b}
N -1180 200 -1180 250 {lab=vdd}
N -1180 550 -1180 600 {lab=vss}
N -1180 280 -1100 280 {lab=vdd}
N -1100 200 -1100 280 {lab=vdd}
N -1180 520 -1100 520 {lab=vss}
N -1100 520 -1100 600 {lab=vss}
N -1260 280 -1220 280 {lab=on_b}
N -1260 280 -1260 400 {lab=on_b}
N -1260 400 -1260 520 {lab=on_b}
N -1260 520 -1220 520 {lab=on_b}
N -1180 310 -1180 400 {lab=on_x}
N -1180 400 -1180 490 {lab=on_x}
N -1180 400 -1120 400 {lab=on_x}
N -1120 400 -1000 400 {lab=on_x}
N -1000 280 -920 280 {lab=on_x}
N -1000 280 -1000 400 {lab=on_x}
N -1000 400 -1000 520 {lab=on_x}
N -1000 520 -920 520 {lab=on_x}
N -880 200 -880 250 {lab=vdd}
N -880 280 -800 280 {lab=vdd}
N -800 200 -800 280 {lab=vdd}
N -880 310 -880 330 {lab=stack_on}
N -880 330 -880 350 {lab=stack_on}
N -940 380 -880 380 {lab=vdd}
N -880 410 -880 450 {lab=gate_on}
N -880 450 -880 490 {lab=gate_on}
N -880 450 -680 450 {lab=gate_on}
N -680 450 -600 450 {lab=gate_on}
N -680 450 -680 490 {lab=gate_on}
N -880 550 -880 600 {lab=vss}
N -680 550 -680 600 {lab=vss}
N -880 520 -800 520 {lab=vss}
N -800 520 -800 600 {lab=vss}
N -680 520 -600 520 {lab=vss}
N -600 520 -600 600 {lab=vss}
N -500 280 -420 280 {lab=on_b}
N -500 280 -500 400 {lab=on_b}
N -500 400 -500 520 {lab=on_b}
N -500 520 -420 520 {lab=on_b}
N -380 200 -380 250 {lab=vdd}
N -380 280 -300 280 {lab=vdd}
N -300 200 -300 280 {lab=vdd}
N -380 310 -380 330 {lab=stack_off}
N -380 330 -380 350 {lab=stack_off}
N -440 380 -380 380 {lab=vdd}
N -380 410 -380 450 {lab=gate_off}
N -380 450 -380 490 {lab=gate_off}
N -380 450 -180 450 {lab=gate_off}
N -180 450 -100 450 {lab=gate_off}
N -180 450 -180 490 {lab=gate_off}
N -380 550 -380 600 {lab=vss}
N -180 550 -180 600 {lab=vss}
N -380 520 -300 520 {lab=vss}
N -300 520 -300 600 {lab=vss}
N -180 520 -100 520 {lab=vss}
N -100 520 -100 600 {lab=vss}
N -540 400 -500 400 {lab=on_b}
C {lab_pin.sym} -60 -180 0 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MS1 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbpc}
C {lab_wire.sym} 20 -50 0 0 {name=l4 lab=c1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MS2 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MC2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vbpc}
C {lab_wire.sym} 220 -50 0 0 {name=l7 lab=c2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MS3 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MC3 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l8 lab=vbp}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=vbpc}
C {lab_wire.sym} 420 -50 0 0 {name=l10 lab=c3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MS4 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MC4 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=vbpc}
C {lab_wire.sym} 620 -50 0 0 {name=l13 lab=c4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MS5 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MC5 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=vbpc}
C {lab_wire.sym} 820 -50 0 0 {name=l16 lab=c5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MS6 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MC6 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=vbpc}
C {lab_wire.sym} 1020 -50 0 0 {name=l19 lab=c6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MS7 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MC7 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=vbpc}
C {lab_wire.sym} 1220 -50 0 0 {name=l22 lab=c7}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MS8 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MC8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=vbpc}
C {lab_wire.sym} 1420 -50 0 0 {name=l25 lab=c8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MS9 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MC9 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l26 lab=vbp_hi}
C {lab_pin.sym} 1580 0 0 0 {name=l27 lab=vbpc}
C {lab_wire.sym} 1620 -50 0 0 {name=l28 lab=c9}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MS10 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MC10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l29 lab=vbp_hi}
C {lab_pin.sym} 1780 0 0 0 {name=l30 lab=vbpc}
C {lab_wire.sym} 1820 -50 0 0 {name=l31 lab=c10}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MS11 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MC11 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l32 lab=vbp_hi}
C {lab_pin.sym} 1980 0 0 0 {name=l33 lab=vbpc}
C {lab_wire.sym} 2020 -50 0 0 {name=l34 lab=c11}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MS12 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MC12 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -100 0 0 {name=l35 lab=vbp_hi}
C {lab_pin.sym} 2180 0 0 0 {name=l36 lab=vbpc}
C {lab_wire.sym} 2220 -50 0 0 {name=l37 lab=c12}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MS13 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MC13 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l38 lab=vbp_hi}
C {lab_pin.sym} 2380 0 0 0 {name=l39 lab=vbpc}
C {lab_wire.sym} 2420 -50 0 0 {name=l40 lab=c13}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=MS14 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MC14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -100 0 0 {name=l41 lab=vbp_hi}
C {lab_pin.sym} 2580 0 0 0 {name=l42 lab=vbpc}
C {lab_wire.sym} 2620 -50 0 0 {name=l43 lab=c14}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MS15 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MC15 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l44 lab=vbp_hi}
C {lab_pin.sym} 2780 0 0 0 {name=l45 lab=vbpc}
C {lab_wire.sym} 2820 -50 0 0 {name=l46 lab=c15}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MS16 l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MC16 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -100 0 0 {name=l47 lab=vbp_hi}
C {lab_pin.sym} 2980 0 0 0 {name=l48 lab=vbpc}
C {lab_wire.sym} 3020 -50 0 0 {name=l49 lab=c16}
C {lab_wire.sym} 120 80 0 0 {name=l50 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 220 0 0 {name=MOFF l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 220 0 1 {name=MON l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MDUMP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 220 0 0 {name=l51 lab=gate_off}
C {lab_pin.sym} 1660 220 0 1 {name=l52 lab=gate_on}
C {lab_wire.sym} 1520 220 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1760 320 0 1 {name=l54 lab=vin}
C {lab_wire.sym} 1390 300 0 0 {name=l55 lab=dump}
C {lab_pin.sym} 1300 460 0 0 {name=l56 lab=vss}
C {lab_pin.sym} -1500 200 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -1500 600 0 0 {name=l58 lab=vss}
C {lab_pin.sym} -1500 400 0 0 {name=l59 lab=ramp_on}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 280 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 520 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -1320 400 0 0 {name=l60 lab=on_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 280 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 520 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -1120 400 0 0 {name=l61 lab=on_x}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 280 0 0 {name=MG1PA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 380 0 1 {name=MG1PB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 520 0 0 {name=MG1NA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 520 0 0 {name=MG1NB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -880 330 0 0 {name=l62 lab=stack_on}
C {lab_pin.sym} -840 380 0 1 {name=l63 lab=gate_off}
C {lab_pin.sym} -940 380 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} -600 450 0 1 {name=l65 lab=gate_on}
C {lab_pin.sym} -720 520 0 0 {name=l66 lab=gate_off}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 280 0 0 {name=MG2PA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 380 0 1 {name=MG2PB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 520 0 0 {name=MG2NA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 520 0 0 {name=MG2NB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -380 330 0 0 {name=l67 lab=stack_off}
C {lab_pin.sym} -340 380 0 1 {name=l68 lab=gate_on}
C {lab_pin.sym} -440 380 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -100 450 0 1 {name=l70 lab=gate_off}
C {lab_pin.sym} -220 520 0 0 {name=l71 lab=gate_on}
C {lab_pin.sym} -540 400 0 0 {name=l72 lab=on_b}
