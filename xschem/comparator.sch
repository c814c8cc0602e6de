v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 580 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 430 0 0 {name=p3 lab=clk}
C {ipin.sym} 640 380 0 0 {name=p4 lab=inp}
C {ipin.sym} 960 380 0 1 {name=p5 lab=inn}
C {opin.sym} 3780 430 0 0 {name=p6 lab=out}
C {ipin.sym} 720 480 0 0 {name=p7 lab=vbnp}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 480 0 0 {name=MCK1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 380 0 0 {name=MCK1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MCK2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 380 0 0 {name=MCK2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=MPTAIL l=4u w=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 380 0 0 {name=MPINP l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 380 0 1 {name=MPINN l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=MPCASN l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 280 0 1 {name=MPCASP l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 180 0 0 {name=MPLOADN l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 180 0 1 {name=MPLOADP l=5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 480 0 0 {name=MTAIL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 380 0 0 {name=MINP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 380 0 1 {name=MINN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 280 0 0 {name=MLATP l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 280 0 1 {name=MLATN l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 180 0 0 {name=MLOADP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 180 0 1 {name=MLOADN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 180 0 0 {name=MRSTLP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 180 0 1 {name=MRSTLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 180 0 0 {name=MRSTXP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 180 0 1 {name=MRSTXN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 480 0 0 {name=MSPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 380 0 0 {name=MSPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 480 0 0 {name=MSNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 380 0 0 {name=MSNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 480 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 480 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 480 0 0 {name=MQN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 180 0 0 {name=MQP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 280 0 0 {name=MQP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 380 0 0 {name=MQP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 480 0 0 {name=MQBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 480 0 0 {name=MQBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 280 0 0 {name=MQBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 380 0 0 {name=MQBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 480 0 0 {name=MOUTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 380 0 0 {name=MOUTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 380 0 0 {name=MCHG l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 480 0 0 {name=MCLK l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 480 0 0 {name=MCLRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 380 0 0 {name=MCLRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4080 480 0 0 {name=CACT model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
T {clock buffer} 40 20 0 0 0.3 0.3 {}
C {lab_pin.sym} 120 380 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 480 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 320 380 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 480 2 0 {name=l4 lab=vss}
C {lab_wire.sym} 200 430 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 380 430 2 0 {name=l6 lab=clki}
T {drives the latch tail and four reset gates} 240 300 0 0 0.2 0.2 {}
T {preamplifier} 640 20 0 0 0.3 0.3 {}
C {lab_pin.sym} 680 180 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 680 280 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 720 180 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 720 280 2 0 {name=l10 lab=vss}
C {lab_pin.sym} 720 380 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 920 180 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 920 280 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 180 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 880 280 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 880 380 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 800 480 2 0 {name=l17 lab=vss}
C {lab_wire.sym} 760 430 0 0 {name=l18 lab=ptail}
C {lab_wire.sym} 720 330 0 0 {name=l19 lab=casn}
C {lab_wire.sym} 880 330 0 0 {name=l20 lab=casp}
C {lab_pin.sym} 720 230 2 0 {name=l21 lab=ampn}
C {lab_pin.sym} 880 230 0 0 {name=l22 lab=ampp}
T {triode loads with gate on vss, gain 5 to 7 and 68 mhz over corners} 960 170 0 0 0.2 0.2 {}
T {gate on vdd, keeps the latch kick off the input drains and so off inp} 960 270 0 0 0.2 0.2 {}
T {20 um2 for 1.2 mv sigma, weak inversion keeps ptail near 0.3 v} 1010 370 0 0 0.2 0.2 {}
T {six 0.5 uA units on vbnp, 3 uA, as much as the triode loads take at ss_cold} 900 470 0 0 0.2 0.2 {}
T {strongarm latch} 1440 20 0 0 0.3 0.3 {}
C {lab_pin.sym} 1820 180 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 280 2 0 {name=l24 lab=vss}
C {lab_pin.sym} 1820 380 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 1980 180 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1980 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1980 380 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1900 480 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 1820 480 0 0 {name=l30 lab=clki}
C {lab_pin.sym} 1620 180 0 0 {name=l31 lab=clki}
C {lab_pin.sym} 1660 180 2 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1460 180 0 0 {name=l33 lab=clki}
C {lab_pin.sym} 1500 180 2 0 {name=l34 lab=vdd}
C {lab_pin.sym} 2180 180 2 0 {name=l35 lab=clki}
C {lab_pin.sym} 2140 180 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 2340 180 2 0 {name=l37 lab=clki}
C {lab_pin.sym} 2300 180 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1740 380 0 0 {name=l39 lab=ampp}
C {lab_pin.sym} 2060 380 2 0 {name=l40 lab=ampn}
C {lab_wire.sym} 1720 240 0 0 {name=l41 lab=lp}
C {lab_wire.sym} 2080 220 0 0 {name=l42 lab=ln}
C {lab_wire.sym} 1700 330 0 0 {name=l43 lab=xp}
C {lab_wire.sym} 2120 330 0 0 {name=l44 lab=xn}
C {lab_wire.sym} 1860 430 0 0 {name=l45 lab=tail}
T {equal reset devices and a fast clki edge keep the last decision from biasing the next} 1440 60 0 0 0.2 0.2 {}
T {1 um2 is enough behind the preamplifier gain} 2110 370 0 0 0.2 0.2 {}
T {sr latch with clear} 2420 20 0 0 0.3 0.3 {}
C {lab_pin.sym} 2520 380 2 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2520 480 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 2440 430 0 0 {name=l48 lab=lp}
C {lab_pin.sym} 2580 430 2 0 {name=l49 lab=sp}
C {lab_pin.sym} 2720 380 2 0 {name=l50 lab=vdd}
C {lab_pin.sym} 2720 480 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 2640 430 0 0 {name=l52 lab=ln}
C {lab_pin.sym} 2780 430 2 0 {name=l53 lab=sn}
T {equal loads on lp and ln whatever the held state} 2440 300 0 0 0.2 0.2 {}
C {lab_wire.sym} 2920 230 0 0 {name=l54 lab=qmid1}
C {lab_wire.sym} 2920 330 0 0 {name=l55 lab=qmid2}
C {lab_wire.sym} 3000 430 0 0 {name=l56 lab=q}
C {lab_pin.sym} 2920 480 2 0 {name=l57 lab=vss}
C {lab_pin.sym} 3080 480 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 3240 480 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 2920 180 2 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2920 280 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2920 380 2 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2880 180 0 0 {name=l63 lab=sn}
C {lab_pin.sym} 2880 280 0 0 {name=l64 lab=clear}
C {lab_pin.sym} 2880 380 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 2880 480 0 0 {name=l66 lab=sn}
C {lab_pin.sym} 3040 480 0 0 {name=l67 lab=clear}
C {lab_pin.sym} 3200 480 0 0 {name=l68 lab=qb}
C {lab_wire.sym} 3420 330 0 0 {name=l69 lab=qbmid}
C {lab_pin.sym} 3420 480 2 0 {name=l70 lab=vss}
C {lab_pin.sym} 3580 480 2 0 {name=l71 lab=vss}
C {lab_pin.sym} 3420 280 2 0 {name=l72 lab=vdd}
C {lab_pin.sym} 3420 380 2 0 {name=l73 lab=vdd}
C {lab_pin.sym} 3380 280 0 0 {name=l74 lab=sp}
C {lab_pin.sym} 3380 380 0 0 {name=l75 lab=q}
C {lab_pin.sym} 3380 480 0 0 {name=l76 lab=sp}
C {lab_pin.sym} 3540 480 0 0 {name=l77 lab=q}
C {lab_pin.sym} 3720 380 2 0 {name=l78 lab=vdd}
C {lab_pin.sym} 3720 480 2 0 {name=l79 lab=vss}
C {lab_wire.sym} 3630 430 0 0 {name=l80 lab=qb}
T {clock activity timer} 3880 20 0 0 0.3 0.3 {}
C {lab_pin.sym} 3980 380 2 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3980 480 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 3900 380 0 0 {name=l83 lab=clkb}
C {lab_pin.sym} 3900 480 0 0 {name=l84 lab=vbnp}
C {lab_pin.sym} 4220 380 2 0 {name=l85 lab=vdd}
C {lab_pin.sym} 4220 480 2 0 {name=l86 lab=vss}
C {lab_wire.sym} 4130 430 0 0 {name=l87 lab=act}
C {lab_pin.sym} 4280 430 2 0 {name=l88 lab=clear}
T {one 0.5 uA unit on vbnp, so the timer follows iref and not the leakage} 3880 600 0 0 0.2 0.2 {}
T {act crosses the clear threshold some 25 ns after the last clock} 3880 630 0 0 0.2 0.2 {}
N -40 100 4300 100 {lab=vdd}
N -40 580 4300 580 {lab=vss}
N 120 350 120 100 {lab=vdd}
N 120 510 120 580 {lab=vss}
N 80 380 80 480 {lab=clk}
N 120 410 120 450 {lab=clkb}
N 40 430 80 430 {lab=clk}
N 320 350 320 100 {lab=vdd}
N 320 510 320 580 {lab=vss}
N 280 380 280 480 {lab=clkb}
N 320 410 320 450 {lab=clki}
N 120 430 280 430 {lab=clkb}
N 320 430 380 430 {lab=clki}
N 720 150 720 100 {lab=vdd}
N 720 210 720 250 {lab=ampn}
N 720 310 720 350 {lab=casn}
N 720 410 720 430 {lab=ptail}
N 880 150 880 100 {lab=vdd}
N 880 210 880 250 {lab=ampp}
N 880 310 880 350 {lab=casp}
N 880 410 880 430 {lab=ptail}
N 720 430 880 430 {lab=ptail}
N 800 450 800 430 {lab=ptail}
N 800 510 800 580 {lab=vss}
N 640 380 680 380 {lab=inp}
N 920 380 960 380 {lab=inn}
N 720 480 760 480 {lab=vbnp}
N 1820 150 1820 100 {lab=vdd}
N 1820 210 1820 250 {lab=lp}
N 1820 310 1820 350 {lab=xp}
N 1820 410 1820 430 {lab=tail}
N 1780 180 1780 280 {lab=ln}
N 1980 150 1980 100 {lab=vdd}
N 1980 210 1980 250 {lab=ln}
N 1980 310 1980 350 {lab=xn}
N 1980 410 1980 430 {lab=tail}
N 2020 180 2020 280 {lab=lp}
N 1820 430 1980 430 {lab=tail}
N 1900 450 1900 430 {lab=tail}
N 1900 510 1900 580 {lab=vss}
N 1820 480 1860 480 {lab=clki}
N 1780 220 1980 220 {lab=ln}
N 1980 220 2140 220 {lab=ln}
N 2140 220 2140 210 {lab=ln}
N 1660 210 1660 240 {lab=lp}
N 1660 240 1820 240 {lab=lp}
N 1820 240 2020 240 {lab=lp}
N 1500 210 1500 330 {lab=xp}
N 1500 330 1820 330 {lab=xp}
N 2300 210 2300 330 {lab=xn}
N 2300 330 1980 330 {lab=xn}
N 1660 150 1660 100 {lab=vdd}
N 1500 150 1500 100 {lab=vdd}
N 2140 150 2140 100 {lab=vdd}
N 2300 150 2300 100 {lab=vdd}
N 1740 380 1780 380 {lab=ampp}
N 2020 380 2060 380 {lab=ampn}
N 2520 350 2520 100 {lab=vdd}
N 2520 510 2520 580 {lab=vss}
N 2480 380 2480 480 {lab=lp}
N 2520 410 2520 450 {lab=sp}
N 2440 430 2480 430 {lab=lp}
N 2520 430 2580 430 {lab=sp}
N 2720 350 2720 100 {lab=vdd}
N 2720 510 2720 580 {lab=vss}
N 2680 380 2680 480 {lab=ln}
N 2720 410 2720 450 {lab=sn}
N 2640 430 2680 430 {lab=ln}
N 2720 430 2780 430 {lab=sn}
N 2920 150 2920 100 {lab=vdd}
N 2920 210 2920 250 {lab=qmid1}
N 2920 310 2920 350 {lab=qmid2}
N 2920 410 2920 450 {lab=q}
N 2920 430 3240 430 {lab=q}
N 3080 450 3080 430 {lab=q}
N 3240 450 3240 430 {lab=q}
N 2920 510 2920 580 {lab=vss}
N 3080 510 3080 580 {lab=vss}
N 3240 510 3240 580 {lab=vss}
N 3420 250 3420 100 {lab=vdd}
N 3420 310 3420 350 {lab=qbmid}
N 3420 410 3420 450 {lab=qb}
N 3420 430 3580 430 {lab=qb}
N 3580 450 3580 430 {lab=qb}
N 3420 510 3420 580 {lab=vss}
N 3580 510 3580 580 {lab=vss}
N 3720 350 3720 100 {lab=vdd}
N 3720 510 3720 580 {lab=vss}
N 3680 380 3680 480 {lab=qb}
N 3720 410 3720 450 {lab=out}
N 3580 430 3680 430 {lab=qb}
N 3720 430 3780 430 {lab=out}
N 3980 350 3980 100 {lab=vdd}
N 3980 510 3980 580 {lab=vss}
N 3980 410 3980 450 {lab=act}
N 3980 430 4080 430 {lab=act}
N 4080 430 4080 450 {lab=act}
N 4080 510 4080 580 {lab=vss}
N 3900 380 3940 380 {lab=clkb}
N 3900 480 3940 480 {lab=vbnp}
N 4220 350 4220 100 {lab=vdd}
N 4220 510 4220 580 {lab=vss}
N 4180 380 4180 480 {lab=act}
N 4220 410 4220 450 {lab=clear}
N 4080 430 4180 430 {lab=act}
N 4220 430 4280 430 {lab=clear}
