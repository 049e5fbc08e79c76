v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} 85 -130 0 0 0.2 0.2 {}
T {5-bit MIM bank} -60 110 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=top dir=inout}
L 7 0 -120 0 -100 {}
T {top} 5 -95 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=bot dir=inout}
L 7 80 0 100 0 {}
T {bot} 75 -10 0 1 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=d0 dir=in}
L 7 -100 -80 -80 -80 {}
T {d0} -75 -90 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d1 dir=in}
L 7 -100 -40 -80 -40 {}
T {d1} -75 -50 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d2 dir=in}
L 7 -100 0 -80 0 {}
T {d2} -75 -10 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=d3 dir=in}
L 7 -100 40 -80 40 {}
T {d3} -75 30 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=d4 dir=in}
L 7 -100 80 -80 80 {}
T {d4} -75 70 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} 5 78 0 0 0.2 0.2 {}
