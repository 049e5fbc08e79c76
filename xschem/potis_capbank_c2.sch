v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C = 6.101 pF + code x 0.2460 pF} -250 -560 0 0 0.4 0.4 {}
T {FIXED PART} -250 -440 0 0 0.35 0.35 {}
T {BINARY UNITS AND SWITCHES} 160 -440 0 0 0.35 0.35 {}
T {Each switch sits on the low-swing side of its unit and is sized for Ron C of at most 0.18 ns per bit at every corner,
worst at ss_hot. The gate only reaches vdd, so every switch is lvt and the widths double with the unit count.
Each gate is fed from its code line through about 50 kohm, so above a few MHz it follows the channel and the
switch's gate capacitance stops loading the OTA.} 160 -400 0 0 0.16 0.16 {}
T {Cw1 to Cw7 are estimated loads. The MIM model has no bottom plate, so 1.6% of each capacitor sits on its
bottom plate (with 2 fF of wiring on each unit), and 3 fF per pF of routing sits on top.} -250 200 0 0 0.16 0.16 {}
C {devices/iopin.sym} -250 -300 0 1 {name=p1 lab=top}
N -250 -300 -150 -300 {lab=top}
N -150 -300 0 -300 {lab=top}
N 0 -300 350 -300 {lab=top}
N 350 -300 800 -300 {lab=top}
N 800 -300 1250 -300 {lab=top}
N 1250 -300 1700 -300 {lab=top}
N 1700 -300 2150 -300 {lab=top}
C {devices/capa.sym} -150 -270 0 0 {name=Cw7 m=1 value=29.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -150 -240 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/iopin.sym} -250 20 0 1 {name=p2 lab=bot}
N -250 20 -150 20 {lab=bot}
N -150 20 0 20 {lab=bot}
N 0 20 350 20 {lab=bot}
N 350 20 800 20 {lab=bot}
N 800 20 1250 20 {lab=bot}
N 1250 20 1700 20 {lab=bot}
N 1700 20 2150 20 {lab=bot}
C {devices/capa.sym} -150 50 0 0 {name=Cw1 m=1 value=0.0976p footprint=1206 device="wire load"}
N -150 80 -150 140 {lab=vss}
N -150 140 -250 140 {lab=vss}
C {devices/iopin.sym} -250 140 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -220 0 0 {name=Cfix model=cap_mim_m3_1 W=27.43 L=27.43 MF=4 spiceprefix=X}
T {0.62 of nominal,
4 squares} 15 -170 0 0 0.16 0.16 {}
N 0 -300 0 -250 {lab=top}
N 0 -190 0 20 {lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -220 0 0 {name=Cu0 model=cap_mim_m3_1 W=10.90 L=10.90 MF=1 spiceprefix=X}
T {1 unit} 480 -215 0 0 0.16 0.16 {}
N 350 -300 350 -250 {lab=top}
N 350 -190 350 -160 {lab=b0}
N 350 -160 350 -130 {lab=b0}
N 350 -160 510 -160 {lab=b0}
C {devices/lab_wire.sym} 430 -160 0 0 {name=l2 sig_type=std_logic lab=b0}
C {devices/capa.sym} 510 -130 0 0 {name=Cw2 m=1 value=5.94f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 510 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 330 -100 2 1 {name=M0 L=0.15 W=4 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {source at vss, the same switch
as the replica bank so that
the two track} 365 -55 0 0 0.16 0.16 {}
N 350 -70 350 20 {lab=bot}
C {sky130_fd_pr/res_high_po.sym} 250 -100 1 0 {name=Rg0 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -120 0 0 {name=l4 sig_type=std_logic lab=vss}
N 280 -100 310 -100 {lab=g0}
C {devices/lab_wire.sym} 295 -100 0 0 {name=l5 sig_type=std_logic lab=g0}
C {devices/ipin.sym} 160 -100 0 0 {name=p3 lab=d0}
N 160 -100 220 -100 {lab=d0}
T {50 kohm} 175 -150 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -220 0 0 {name=Cu1 model=cap_mim_m3_1 W=10.90 L=10.90 MF=2 spiceprefix=X}
T {2 units} 930 -215 0 0 0.16 0.16 {}
N 800 -300 800 -250 {lab=top}
N 800 -190 800 -160 {lab=b1}
N 800 -160 800 -130 {lab=b1}
N 800 -160 960 -160 {lab=b1}
C {devices/lab_wire.sym} 880 -160 0 0 {name=l6 sig_type=std_logic lab=b1}
C {devices/capa.sym} 960 -130 0 0 {name=Cw3 m=1 value=9.87f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 960 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 780 -100 2 1 {name=M1 L=0.15 W=8 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {2 x M0} 815 -55 0 0 0.16 0.16 {}
N 800 -70 800 20 {lab=bot}
C {sky130_fd_pr/res_high_po.sym} 700 -100 1 0 {name=Rg1 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l8 sig_type=std_logic lab=vss}
N 730 -100 760 -100 {lab=g1}
C {devices/lab_wire.sym} 745 -100 0 0 {name=l9 sig_type=std_logic lab=g1}
C {devices/ipin.sym} 610 -100 0 0 {name=p4 lab=d1}
N 610 -100 670 -100 {lab=d1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -220 0 0 {name=Cu2 model=cap_mim_m3_1 W=10.90 L=10.90 MF=4 spiceprefix=X}
T {4 units} 1380 -215 0 0 0.16 0.16 {}
N 1250 -300 1250 -250 {lab=top}
N 1250 -190 1250 -160 {lab=b2}
N 1250 -160 1250 -130 {lab=b2}
N 1250 -160 1410 -160 {lab=b2}
C {devices/lab_wire.sym} 1330 -160 0 0 {name=l10 sig_type=std_logic lab=b2}
C {devices/capa.sym} 1410 -130 0 0 {name=Cw4 m=1 value=17.7f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1410 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1230 -100 2 1 {name=M2 L=0.15 W=16 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {4 x M0} 1265 -55 0 0 0.16 0.16 {}
N 1250 -70 1250 20 {lab=bot}
C {sky130_fd_pr/res_high_po.sym} 1150 -100 1 0 {name=Rg2 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1150 -120 0 0 {name=l12 sig_type=std_logic lab=vss}
N 1180 -100 1210 -100 {lab=g2}
C {devices/lab_wire.sym} 1195 -100 0 0 {name=l13 sig_type=std_logic lab=g2}
C {devices/ipin.sym} 1060 -100 0 0 {name=p5 lab=d2}
N 1060 -100 1120 -100 {lab=d2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -220 0 0 {name=Cu3 model=cap_mim_m3_1 W=10.90 L=10.90 MF=8 spiceprefix=X}
T {8 units} 1830 -215 0 0 0.16 0.16 {}
N 1700 -300 1700 -250 {lab=top}
N 1700 -190 1700 -160 {lab=b3}
N 1700 -160 1700 -130 {lab=b3}
N 1700 -160 1860 -160 {lab=b3}
C {devices/lab_wire.sym} 1780 -160 0 0 {name=l14 sig_type=std_logic lab=b3}
C {devices/capa.sym} 1860 -130 0 0 {name=Cw5 m=1 value=33.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1860 -100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1680 -100 2 1 {name=M3 L=0.15 W=32 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {8 x M0} 1715 -55 0 0 0.16 0.16 {}
N 1700 -70 1700 20 {lab=bot}
C {sky130_fd_pr/res_high_po.sym} 1600 -100 1 0 {name=Rg3 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -120 0 0 {name=l16 sig_type=std_logic lab=vss}
N 1630 -100 1660 -100 {lab=g3}
C {devices/lab_wire.sym} 1645 -100 0 0 {name=l17 sig_type=std_logic lab=g3}
C {devices/ipin.sym} 1510 -100 0 0 {name=p6 lab=d3}
N 1510 -100 1570 -100 {lab=d3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 -220 0 0 {name=Cu4 model=cap_mim_m3_1 W=10.90 L=10.90 MF=16 spiceprefix=X}
T {16 units} 2280 -215 0 0 0.16 0.16 {}
N 2150 -300 2150 -250 {lab=top}
N 2150 -190 2150 -160 {lab=b4}
N 2150 -160 2150 -130 {lab=b4}
N 2150 -160 2310 -160 {lab=b4}
C {devices/lab_wire.sym} 2230 -160 0 0 {name=l18 sig_type=std_logic lab=b4}
C {devices/capa.sym} 2310 -130 0 0 {name=Cw6 m=1 value=65f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2310 -100 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2130 -100 2 1 {name=M4 L=0.15 W=64 nf=8 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {16 x M0} 2165 -55 0 0 0.16 0.16 {}
N 2150 -70 2150 20 {lab=bot}
C {sky130_fd_pr/res_high_po.sym} 2050 -100 1 0 {name=Rg4 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2050 -120 0 0 {name=l20 sig_type=std_logic lab=vss}
N 2080 -100 2110 -100 {lab=g4}
C {devices/lab_wire.sym} 2095 -100 0 0 {name=l21 sig_type=std_logic lab=g4}
C {devices/ipin.sym} 1960 -100 0 0 {name=p7 lab=d4}
N 1960 -100 2020 -100 {lab=d4}
