v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@name @@L_HI @VDD @VSS @prefix\\\\tiehi"
template="name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ "
extra="VDD VSS prefix"
highlight=true}
V {}
S {}
E {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 20 0 40 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=L_HI dir=out }
T {L_HI} 35 -14 0 1 0.2 0.2 {}
T {@name} -20 14 0 0 0.2 0.2 {}
T {@symname} -20 -26 0 0 0.2 0.2 {}
