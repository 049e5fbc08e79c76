v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
T {@symname} -70 -150 0 0 0.25 0.25 {}
T {@name} 105 -150 0 0 0.2 0.2 {}
T {gm-boosted CG buffer} -70 130 0 0 0.15 0.15 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 7 0 -140 0 -120 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 7 0 120 0 140 {}
T {vss} 5 98 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inp dir=inout}
L 7 -120 -80 -100 -80 {}
T {inp} -95 -90 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=inout}
L 7 -120 -40 -100 -40 {}
T {inn} -95 -50 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=outp dir=inout}
L 7 100 -80 120 -80 {}
T {outp} 95 -90 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outn dir=inout}
L 7 100 -40 120 -40 {}
T {outn} 95 -50 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=cms dir=in}
L 7 -120 20 -100 20 {}
T {cms} -95 10 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vcmb dir=in}
L 7 -120 60 -100 60 {}
T {vcmb} -95 50 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ibn dir=in}
L 7 -120 100 -100 100 {}
T {ibn} -95 90 0 0 0.2 0.2 {}
