v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
T {StrongARM with SR latch} -60 90 0 0 0.15 0.15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 7 0 -100 0 -80 {}
T {vdd} 5 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 7 0 80 0 100 {}
T {vss} 5 58 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk dir=in}
L 7 -100 40 -80 40 {}
T {clk} -75 30 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
L 7 -100 -40 -80 -40 {}
T {inp} -75 -50 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
L 7 -100 0 -80 0 {}
T {inn} -75 -10 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=q dir=out}
L 7 80 -40 100 -40 {}
T {q} 75 -50 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=qb dir=out}
L 7 80 0 100 0 {}
T {qb} 75 -10 0 1 0.2 0.2 {}
