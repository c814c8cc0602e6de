v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 680 0 1 {name=p2 lab=vss}
C {ipin.sym} 3860 180 0 0 {name=p3 lab=vbp}
C {ipin.sym} 3860 280 0 0 {name=p4 lab=vbpc}
C {ipin.sym} 40 530 0 0 {name=p5 lab=smp}
C {ipin.sym} 260 530 0 0 {name=p6 lab=rd}
C {ipin.sym} 3040 330 0 0 {name=p7 lab=vout}
C {iopin.sym} 3060 430 0 1 {name=p8 lab=v0}
C {sg13g2_pr/cap_cmim.sym} 3360 480 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3480 480 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 480 0 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3720 480 0 0 {name=C4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 580 0 0 {name=MBOT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 380 0 0 {name=MTN l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 380 0 1 {name=MTP l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 180 0 0 {name=MSS l=9u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 280 0 0 {name=MSC l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 380 0 0 {name=MRON l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4040 380 0 1 {name=MROFF l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 480 0 0 {name=MDUMP l=9u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 580 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 480 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 580 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 480 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 580 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 380 0 0 {name=MG1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 380 0 0 {name=MG1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 480 0 0 {name=MG1NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 580 0 0 {name=MG1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 480 0 0 {name=MD1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 580 0 0 {name=MD1N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 480 0 0 {name=MD2P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 580 0 0 {name=MD2N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 480 0 0 {name=MD3P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 580 0 0 {name=MD3N l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 480 0 0 {name=MD4P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 580 0 0 {name=MD4N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 480 0 0 {name=MD5P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 580 0 0 {name=MD5N l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 380 0 0 {name=MG2PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 480 0 0 {name=MG2PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 580 0 0 {name=MG2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 580 0 0 {name=MG2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 380 0 0 {name=MG3PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 480 0 0 {name=MG3PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 580 0 0 {name=MG3NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 580 0 0 {name=MG3NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverters} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 480 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 580 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 530 2 0 {name=l3 lab=smp_b}
C {lab_pin.sym} 360 480 2 0 {name=l4 lab=vdd}
C {lab_pin.sym} 360 580 2 0 {name=l5 lab=vss}
C {lab_pin.sym} 560 480 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 560 580 2 0 {name=l7 lab=vss}
C {lab_wire.sym} 440 530 0 0 {name=l8 lab=rd_b}
C {lab_pin.sym} 620 530 2 0 {name=l9 lab=rd_x}
T {plate switch gate} 700 20 0 0 0.2 0.2 {}
C {lab_wire.sym} 780 530 0 0 {name=l10 lab=stack_bottom}
C {lab_pin.sym} 700 430 0 0 {name=l11 lab=smp_b}
C {lab_pin.sym} 920 380 0 0 {name=l12 lab=rd_b}
C {lab_pin.sym} 740 580 0 0 {name=l13 lab=rd_b}
C {lab_pin.sym} 1020 430 2 0 {name=l14 lab=gate_bottom}
C {lab_pin.sym} 780 380 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 960 380 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} 780 480 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 780 580 2 0 {name=l18 lab=vss}
T {three long-channel stages hold the top switch closed until the plate switch is off} 1120 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 480 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1200 580 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 1120 530 0 0 {name=l21 lab=smp_b}
C {lab_pin.sym} 1400 480 2 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1400 580 2 0 {name=l23 lab=vss}
C {lab_wire.sym} 1280 530 0 0 {name=l24 lab=delay_1}
C {lab_pin.sym} 1600 480 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1600 580 2 0 {name=l26 lab=vss}
C {lab_wire.sym} 1480 530 0 0 {name=l27 lab=delay_2}
C {lab_pin.sym} 1800 480 2 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1800 580 2 0 {name=l29 lab=vss}
C {lab_wire.sym} 1680 530 0 0 {name=l30 lab=delay_3}
C {lab_pin.sym} 2000 480 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2000 580 2 0 {name=l32 lab=vss}
C {lab_wire.sym} 1880 530 0 0 {name=l33 lab=gate_p}
C {lab_pin.sym} 2060 530 2 0 {name=l34 lab=gate_n}
T {weak drivers give the top switch edges of about 1 ns, so its channel charge drains into vout} 1520 710 0 0 0.2 0.2 {}
T {slow steering gates} 2140 20 0 0 0.2 0.2 {}
T {in the cross-coupled nor pair a gate rises only after the other has fallen} 2140 60 0 0 0.2 0.2 {}
C {lab_wire.sym} 2220 430 0 0 {name=l35 lab=stack_rd}
C {lab_pin.sym} 2440 530 2 0 {name=l36 lab=gate_rd}
C {lab_pin.sym} 2180 380 0 0 {name=l37 lab=rd_x}
C {lab_pin.sym} 2180 580 0 0 {name=l38 lab=rd_x}
C {lab_pin.sym} 2180 480 0 0 {name=l39 lab=gate_idle}
C {lab_pin.sym} 2340 580 0 0 {name=l40 lab=gate_idle}
C {lab_pin.sym} 2220 380 2 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2220 480 2 0 {name=l42 lab=vdd}
C {lab_pin.sym} 2220 580 2 0 {name=l43 lab=vss}
C {lab_pin.sym} 2380 580 2 0 {name=l44 lab=vss}
C {lab_wire.sym} 2620 430 0 0 {name=l45 lab=stack_idle}
C {lab_pin.sym} 2840 530 2 0 {name=l46 lab=gate_idle}
C {lab_pin.sym} 2580 380 0 0 {name=l47 lab=rd_b}
C {lab_pin.sym} 2580 580 0 0 {name=l48 lab=rd_b}
C {lab_pin.sym} 2580 480 0 0 {name=l49 lab=gate_rd}
C {lab_pin.sym} 2740 580 0 0 {name=l50 lab=gate_rd}
C {lab_pin.sym} 2620 380 2 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2620 480 2 0 {name=l52 lab=vdd}
C {lab_pin.sym} 2620 580 2 0 {name=l53 lab=vss}
C {lab_pin.sym} 2780 580 2 0 {name=l54 lab=vss}
T {track switches} 3040 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 3080 380 0 0 {name=l55 lab=gate_n}
C {lab_pin.sym} 3280 380 2 0 {name=l56 lab=gate_p}
C {lab_pin.sym} 3120 380 2 0 {name=l57 lab=vss}
C {lab_pin.sym} 3240 380 0 0 {name=l58 lab=vout}
T {at most 1.6 kohm from 0.25 to 0.65 v at ss_cold} 3040 710 0 0 0.2 0.2 {}
T {well on vout removes the body effect that left a dead zone near 0.6 v at ss_cold. its drain junction is forward-biased once v0 rises above vout in the rundown, which costs 0.24% of restore slope at ff_hot} 3040 740 0 0 0.2 0.2 {}
T {c0} 3340 20 0 0 0.2 0.2 {}
T {unit mim, 300 ff} 3360 390 0 0 0.2 0.2 {}
C {lab_wire.sym} 3420 530 0 0 {name=l59 lab=plate}
C {lab_pin.sym} 3540 580 2 0 {name=l60 lab=vss}
C {lab_pin.sym} 3500 580 0 0 {name=l61 lab=gate_bottom}
T {opens first, at a fixed vgs, so its charge does not depend on vout} 3040 770 0 0 0.2 0.2 {}
T {slow source} 3800 20 0 0 0.2 0.2 {}
C {lab_wire.sym} 3940 230 0 0 {name=l62 lab=slow_cascode}
C {lab_wire.sym} 3900 330 0 0 {name=l63 lab=slow_tail}
C {lab_wire.sym} 4000 430 0 0 {name=l64 lab=slow_dump}
C {lab_pin.sym} 3820 380 0 0 {name=l65 lab=gate_rd}
C {lab_pin.sym} 4060 380 2 0 {name=l66 lab=gate_idle}
C {lab_pin.sym} 3940 180 2 0 {name=l67 lab=vdd}
C {lab_pin.sym} 3940 280 2 0 {name=l68 lab=vdd}
C {lab_pin.sym} 3860 380 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 4020 380 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 4020 480 2 0 {name=l71 lab=vss}
T {unit source} 4010 170 0 0 0.2 0.2 {}
T {unit cascode} 4010 270 0 0 0.2 0.2 {}
T {small, to keep the charge on the tail low when the current moves to v0} 4140 370 0 0 0.2 0.2 {}
T {vgs at 0.25 ua sits mid-swing (0.40 v tt, 0.47 v ss_cold, 0.34 v ff_hot)} 4090 470 0 0 0.2 0.2 {}
N -40 100 4200 100 {lab=vdd}
N -40 680 4200 680 {lab=vss}
N 120 450 120 100 {lab=vdd}
N 120 610 120 680 {lab=vss}
N 80 480 80 580 {lab=smp}
N 120 510 120 550 {lab=smp_b}
N 40 530 80 530 {lab=smp}
N 120 530 180 530 {lab=smp_b}
N 360 450 360 100 {lab=vdd}
N 360 610 360 680 {lab=vss}
N 320 480 320 580 {lab=rd}
N 360 510 360 550 {lab=rd_b}
N 260 530 320 530 {lab=rd}
N 560 450 560 100 {lab=vdd}
N 560 610 560 680 {lab=vss}
N 520 480 520 580 {lab=rd_b}
N 560 510 560 550 {lab=rd_x}
N 360 530 520 530 {lab=rd_b}
N 560 530 620 530 {lab=rd_x}
N 780 350 780 100 {lab=vdd}
N 960 350 960 100 {lab=vdd}
N 780 610 780 680 {lab=vss}
N 780 410 780 450 {lab=gate_bottom}
N 780 430 960 430 {lab=gate_bottom}
N 960 410 960 430 {lab=gate_bottom}
N 780 510 780 550 {lab=stack_bottom}
N 740 380 740 480 {lab=smp_b}
N 700 430 740 430 {lab=smp_b}
N 960 430 1020 430 {lab=gate_bottom}
N 1200 450 1200 100 {lab=vdd}
N 1200 610 1200 680 {lab=vss}
N 1160 480 1160 580 {lab=smp_b}
N 1200 510 1200 550 {lab=delay_1}
N 1120 530 1160 530 {lab=smp_b}
N 1400 450 1400 100 {lab=vdd}
N 1400 610 1400 680 {lab=vss}
N 1360 480 1360 580 {lab=delay_1}
N 1400 510 1400 550 {lab=delay_2}
N 1200 530 1360 530 {lab=delay_1}
N 1600 450 1600 100 {lab=vdd}
N 1600 610 1600 680 {lab=vss}
N 1560 480 1560 580 {lab=delay_2}
N 1600 510 1600 550 {lab=delay_3}
N 1400 530 1560 530 {lab=delay_2}
N 1800 450 1800 100 {lab=vdd}
N 1800 610 1800 680 {lab=vss}
N 1760 480 1760 580 {lab=delay_3}
N 1800 510 1800 550 {lab=gate_p}
N 1600 530 1760 530 {lab=delay_3}
N 2000 450 2000 100 {lab=vdd}
N 2000 610 2000 680 {lab=vss}
N 1960 480 1960 580 {lab=gate_p}
N 2000 510 2000 550 {lab=gate_n}
N 1800 530 1960 530 {lab=gate_p}
N 2000 530 2060 530 {lab=gate_n}
N 2220 350 2220 100 {lab=vdd}
N 2220 610 2220 680 {lab=vss}
N 2380 610 2380 680 {lab=vss}
N 2220 410 2220 450 {lab=stack_rd}
N 2220 510 2220 550 {lab=gate_rd}
N 2220 530 2380 530 {lab=gate_rd}
N 2380 550 2380 530 {lab=gate_rd}
N 2380 530 2440 530 {lab=gate_rd}
N 2620 350 2620 100 {lab=vdd}
N 2620 610 2620 680 {lab=vss}
N 2780 610 2780 680 {lab=vss}
N 2620 410 2620 450 {lab=stack_idle}
N 2620 510 2620 550 {lab=gate_idle}
N 2620 530 2780 530 {lab=gate_idle}
N 2780 550 2780 530 {lab=gate_idle}
N 2780 530 2840 530 {lab=gate_idle}
N 3040 330 3120 330 {lab=vout}
N 3120 350 3120 330 {lab=vout}
N 3120 330 3240 330 {lab=vout}
N 3240 330 3240 350 {lab=vout}
N 3120 410 3120 430 {lab=v0}
N 3240 410 3240 430 {lab=v0}
N 3060 430 3120 430 {lab=v0}
N 3120 430 3240 430 {lab=v0}
N 3360 430 3360 450 {lab=v0}
N 3360 510 3360 530 {lab=plate}
N 3480 430 3480 450 {lab=v0}
N 3480 510 3480 530 {lab=plate}
N 3600 430 3600 450 {lab=v0}
N 3600 510 3600 530 {lab=plate}
N 3720 430 3720 450 {lab=v0}
N 3720 510 3720 530 {lab=plate}
N 3240 430 3860 430 {lab=v0}
N 3360 530 3720 530 {lab=plate}
N 3540 550 3540 530 {lab=plate}
N 3540 610 3540 680 {lab=vss}
N 3940 150 3940 100 {lab=vdd}
N 3860 180 3900 180 {lab=vbp}
N 3860 280 3900 280 {lab=vbpc}
N 3940 210 3940 250 {lab=slow_cascode}
N 3940 310 3940 330 {lab=slow_tail}
N 3860 350 3860 330 {lab=slow_tail}
N 3860 330 3940 330 {lab=slow_tail}
N 3940 330 4020 330 {lab=slow_tail}
N 4020 330 4020 350 {lab=slow_tail}
N 3860 410 3860 430 {lab=v0}
N 4020 410 4020 450 {lab=slow_dump}
N 3980 480 3980 430 {lab=slow_dump}
N 3980 430 4020 430 {lab=slow_dump}
N 4020 510 4020 680 {lab=vss}
