v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ramp gate} 0 -260 0 0 0.4 0.4 {}
T {start} 100 -130 0 0 0.3 0.3 {}
T {stop} 100 180 0 0 0.3 0.3 {}
T {D tied high, so a second detector edge cannot clear the flop} 100 50 0 0 0.2 0.2 {}
T {both flops cleared by hit_clear_n. The clear turns the hit flop's Q_N at least
two stages before the stop flop's Q, so ramp_on does not pulse} 100 400 0 0 0.2 0.2 {}
T {equal clock buffers, so hit and clk160 reach their flops through the same delay} 100 360 0 0 0.2 0.2 {}
T {hit flop Q_N and stop flop Q into one NOR. Both flops make the
same transition. The start passes one inversion less but rises
through the two series PMOS of the NOR, the stop passes the flop's
own Q inverter and falls through one NMOS, so the two paths agree
within 3 ps at every corner into the core's load.} 600 200 0 0 0.2 0.2 {}
T {the NOR drives only the buffer, whose rise and fall
are alike, so the core's wire does not move the skew.
NOR alone into 40 fF: -61 ps at tt} 720 90 0 0 0.2 0.2 {}
T {hit_q is buffered from the hit flop's Q, off the start path} 600 -90 0 0 0.2 0.2 {}
N 0 -220 80 -220 {lab=vdd}
N 0 -190 80 -190 {lab=vss}
N 100 -60 180 -60 {lab=hit}
N 260 -60 290 -60 {lab=hit_clock}
N 290 -60 290 -20 {lab=hit_clock}
N 290 -20 310 -20 {lab=hit_clock}
N 260 0 310 0 {lab=one}
N 100 20 310 20 {lab=hit_clear_n}
N 100 240 180 240 {lab=clk160}
N 260 240 290 240 {lab=stop_clock}
N 290 240 290 280 {lab=stop_clock}
N 290 280 310 280 {lab=stop_clock}
N 100 300 310 300 {lab=stop_en}
N 280 320 310 320 {lab=hit_clear_n}
N 490 -20 520 -20 {lab=hit_flop}
N 600 -20 680 -20 {lab=hit_q}
N 490 0 540 0 {lab=hit_flop_n}
N 540 0 540 130 {lab=hit_flop_n}
N 540 130 580 130 {lab=hit_flop_n}
N 490 280 540 280 {lab=stop_flop}
N 540 170 540 280 {lab=stop_flop}
N 540 170 580 170 {lab=stop_flop}
N 700 150 720 150 {lab=gate_out}
N 800 150 860 150 {lab=ramp_on}
N 490 300 510 300 {lab=#net1}
C {iopin.sym} 0 -220 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -190 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 -60 0 0 {name=p3 lab=hit}
C {ipin.sym} 100 240 0 0 {name=p4 lab=clk160}
C {ipin.sym} 100 20 0 0 {name=p5 lab=hit_clear_n}
C {ipin.sym} 100 300 0 0 {name=p6 lab=stop_en}
C {opin.sym} 680 -20 0 0 {name=p7 lab=hit_q}
C {opin.sym} 860 150 0 0 {name=p8 lab=ramp_on}
C {lab_pin.sym} 80 -220 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -190 2 0 {name=l2 lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=l3 lab=hit_clear_n}
C {lab_wire.sym} 280 -60 0 0 {name=l4 lab=hit_clock}
C {lab_wire.sym} 280 240 0 0 {name=l5 lab=stop_clock}
C {lab_wire.sym} 290 0 0 0 {name=l6 lab=one}
C {lab_wire.sym} 510 -20 0 0 {name=l7 lab=hit_flop}
C {lab_wire.sym} 520 0 0 0 {name=l8 lab=hit_flop_n}
C {lab_wire.sym} 520 280 0 0 {name=l9 lab=stop_flop}
C {noconn.sym} 510 300 2 0 {name=l10}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 220 -60 0 0 {name=XHITBUF VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_tiehi.sym} 220 0 0 0 {name=XTIE VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 0 0 0 {name=XHIT VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 560 -20 0 0 {name=XHITQ VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} 220 240 0 0 {name=XSTOPBUF VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 300 0 0 {name=XSTOP VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 640 150 0 0 {name=XGATE VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_2.sym} 760 150 0 0 {name=XDRIVE VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_wire.sym} 710 150 0 0 {name=l11 lab=gate_out}
