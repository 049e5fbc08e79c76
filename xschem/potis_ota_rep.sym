v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 60 0 {}
L 4 -60 80 60 0 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 70 -120 70 {}
L 4 -140 100 -120 100 {}
L 4 -140 -100 -120 -100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inp dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=vcm dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=ibp dir=inout}
B 5 -142.5 97.5 -137.5 102.5 {name=pd dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=wake dir=in}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {inp} -115 -70 0 0 0.2 0.2 {}
T {inn} -115 -30 0 0 0.2 0.2 {}
T {outp} 115 -30 0 1 0.2 0.2 {}
T {outn} 115 10 0 1 0.2 0.2 {}
T {vcm} -115 30 0 0 0.2 0.2 {}
T {ibp} -115 60 0 0 0.2 0.2 {}
T {pd} -115 90 0 0 0.2 0.2 {}
T {wake} -115 -110 0 0 0.2 0.2 {}
T {@symname} -120 -150 0 0 0.25 0.25 {}
T {@name} 10 -150 0 0 0.25 0.25 {}
