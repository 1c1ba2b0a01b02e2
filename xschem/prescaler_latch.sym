v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -30 120 -30 {}
L 4 -120 170 120 170 {}
L 4 -120 -30 -120 170 {}
L 4 120 -30 120 170 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vccd dir=inout sim_pinnumber=1}
L 4 -140 0 -120 0 {}
T {vccd} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=gnd dir=inout sim_pinnumber=2}
L 4 -140 20 -120 20 {}
T {gnd} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=dp dir=in sim_pinnumber=3}
L 4 -140 40 -120 40 {}
T {dp} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=dn dir=in sim_pinnumber=4}
L 4 -140 60 -120 60 {}
T {dn} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=clkp dir=in sim_pinnumber=5}
L 4 -140 80 -120 80 {}
T {clkp} -115 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=clkn dir=in sim_pinnumber=6}
L 4 -140 100 -120 100 {}
T {clkn} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=en dir=in sim_pinnumber=7}
L 4 -140 120 -120 120 {}
T {en} -115 114 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=qp dir=out sim_pinnumber=8}
L 4 140 0 120 0 {}
T {qp} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=qn dir=out sim_pinnumber=9}
L 4 140 20 120 20 {}
T {qn} 115 14 0 1 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=bias dir=in sim_pinnumber=10}
L 4 -140 140 -120 140 {}
T {bias} -115 134 0 0 0.2 0.2 {}
T {@symname} -60 175 0 0 0.3 0.3 {}
T {@name} 80 -50 0 0 0.2 0.2 {}
