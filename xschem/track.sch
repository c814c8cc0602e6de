v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -40 100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 680 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 300 0 0 {name=p3 lab=smp}
C {ipin.sym} 40 600 0 0 {name=p4 lab=rst}
C {opin.sym} 640 400 0 0 {name=p5 lab=smp_track}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 500 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 300 2 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 400 2 0 {name=l2 lab=vdd}
C {lab_pin.sym} 220 500 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 360 500 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 520 300 2 0 {name=l5 lab=vdd}
C {lab_pin.sym} 520 500 2 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 350 2 0 {name=l7 lab=stack}
C {lab_pin.sym} 380 450 2 0 {name=l8 lab=track_b}
C {lab_pin.sym} 180 400 0 0 {name=l9 lab=rst}
T {c0 tracks vout in every reset as well as in smp, so the integrator always leaves its reset with c0 on its output} 40 20 0 0 0.2 0.2 {}
N -40 100 700 100 {lab=vdd}
N -40 680 700 680 {lab=vss}
N 220 270 220 100 {lab=vdd}
N 220 330 220 370 {lab=stack}
N 220 430 220 470 {lab=track_b}
N 220 530 220 680 {lab=vss}
N 220 450 360 450 {lab=track_b}
N 360 450 360 470 {lab=track_b}
N 360 530 360 680 {lab=vss}
N 360 450 460 450 {lab=track_b}
N 40 300 100 300 {lab=smp}
N 100 300 180 300 {lab=smp}
N 100 300 100 500 {lab=smp}
N 100 500 180 500 {lab=smp}
N 40 600 300 600 {lab=rst}
N 300 600 300 500 {lab=rst}
N 300 500 320 500 {lab=rst}
N 460 300 480 300 {lab=track_b}
N 460 300 460 500 {lab=track_b}
N 460 500 480 500 {lab=track_b}
N 520 270 520 100 {lab=vdd}
N 520 330 520 470 {lab=smp_track}
N 520 530 520 680 {lab=vss}
N 520 400 640 400 {lab=smp_track}
