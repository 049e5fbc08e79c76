v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
T {@symname} -70 -170 0 0 0.25 0.25 {}
T {@name} 105 -170 0 0 0.2 0.2 {}
T {constant-gm bias} -70 150 0 0 0.15 0.15 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 7 0 -160 0 -140 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 7 0 140 0 160 {}
T {vss} 5 118 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=ib_buf dir=inout}
L 7 100 -100 120 -100 {}
T {ib_buf} 95 -110 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=ib_ota dir=inout}
L 7 100 -20 120 -20 {}
T {ib_ota} 95 -30 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=ib_buf_q dir=inout}
L 7 100 -60 120 -60 {}
T {ib_buf_q} 95 -70 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=ib_ota_q dir=inout}
L 7 100 20 120 20 {}
T {ib_ota_q} 95 10 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=ib_rep dir=inout}
L 7 100 60 120 60 {}
T {ib_rep} 95 50 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vcmo dir=out}
L 7 -120 20 -100 20 {}
T {vcmo} -95 10 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vcmb dir=out}
L 7 -120 -20 -100 -20 {}
T {vcmb} -95 -30 0 0 0.2 0.2 {}
