v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CONSTANT-GM CORE} -100 -840 0 0 0.35 0.35 {}
T {M1 and M2 are one device type, so gm1 Rs holds near 1.18 over process and temperature.
Moderate inversion puts it between the square-law 1 and the weak-inversion ln 4.} -100 -790 0 0 0.16 0.16 {}
T {START-UP} 1150 -840 0 0 0.35 0.35 {}
T {The pull-up keeps su high until the core draws current through Msense, so no
state has both the core and the injector off. With the core running su sits near
vss and Minj is held off with a negative VGS at every corner and supply.} 1150 -790 0 0 0.16 0.16 {}
C {devices/iopin.sym} -200 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 0 0 1 {name=p2 lab=vss}
N -200 -700 0 -700 {lab=vdd}
N 0 -700 1220 -700 {lab=vdd}
N 1220 -700 1400 -700 {lab=vdd}
N -200 0 0 0 {lab=vss}
N 0 0 300 0 {lab=vss}
N 300 0 1400 0 {lab=vss}
N 1400 0 1480 0 {lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 20 -560 0 1 {name=M1 L=2 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {reference unit, 10 uA,
lvt as the OTA pair} -190 -515 0 0 0.16 0.16 {}
N 0 -700 0 -590 {lab=vdd}
N 0 -530 0 -380 {lab=pg}
N 0 -380 0 -230 {lab=pg}
N 0 -380 40 -380 {lab=pg}
N 40 -560 40 -380 {lab=pg}
N 40 -380 140 -380 {lab=pg}
N 140 -380 260 -380 {lab=pg}
C {devices/lab_wire.sym} 210 -380 0 0 {name=l1 sig_type=std_logic lab=pg}
C {devices/capa.sym} 140 -350 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 140 -320 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 20 -200 0 1 {name=M4 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {copies the M2
current into M1} -190 -155 0 0 0.16 0.16 {}
N 0 -170 0 0 {lab=vss}
N 40 -200 240 -200 {lab=ng}
N 240 -200 260 -200 {lab=ng}
C {sky130_fd_pr/nfet3_01v8.sym} 280 -200 0 0 {name=M3 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NMOS reference, L 2 for ro} 315 -155 0 0 0.16 0.16 {}
N 300 -170 300 0 {lab=vss}
N 300 -300 300 -260 {lab=ng}
N 300 -260 300 -230 {lab=ng}
N 300 -260 240 -260 {lab=ng}
N 240 -260 240 -200 {lab=ng}
T {M2a to M2d, ratio 4, each M1 unit in its own well on ns} 300 -485 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 280 -380 0 0 {name=M2a L=2 W=16 nf=1 mult=1 body=ns ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 480 -380 0 0 {name=M2b L=2 W=16 nf=1 mult=1 body=ns ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l3 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 680 -380 0 0 {name=M2c L=2 W=16 nf=1 mult=1 body=ns ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -380 0 0 {name=l4 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 880 -380 0 0 {name=M2d L=2 W=16 nf=1 mult=1 body=ns ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -380 0 0 {name=l5 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l6 sig_type=std_logic lab=ns}
N 300 -440 300 -410 {lab=ns}
N 300 -440 500 -440 {lab=ns}
N 500 -440 500 -410 {lab=ns}
N 500 -440 700 -440 {lab=ns}
N 700 -440 700 -410 {lab=ns}
N 700 -440 900 -440 {lab=ns}
N 900 -440 900 -410 {lab=ns}
N 900 -440 1000 -440 {lab=ns}
C {devices/capa.sym} 1000 -410 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=l7 sig_type=std_logic lab=vss}
N 300 -350 300 -300 {lab=ng}
N 300 -300 500 -300 {lab=ng}
N 500 -350 500 -300 {lab=ng}
N 500 -300 700 -300 {lab=ng}
N 700 -350 700 -300 {lab=ng}
N 700 -300 900 -300 {lab=ng}
N 900 -350 900 -300 {lab=ng}
N 900 -300 1030 -300 {lab=ng}
N 1030 -300 1220 -300 {lab=ng}
C {devices/lab_wire.sym} 600 -300 0 0 {name=l8 sig_type=std_logic lab=ng}
C {devices/capa.sym} 1030 -270 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1030 -240 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 -580 0 0 {name=Rs[34:1] W=1.41 L=0.55 model=res_high_po spiceprefix=X mult=1}
T {34 filter resistor units in series from
vdd to ns, 13.8 kohm at tt, so gm tracks
the 1/R of the filter's resistors} 615 -540 0 0 0.16 0.16 {}
N 600 -610 600 -640 {lab=vdd,rs[33:1]}
C {devices/lab_pin.sym} 600 -640 0 0 {name=l10 sig_type=std_logic lab=vdd,rs[33:1]}
N 600 -550 600 -520 {lab=rs[33:1],ns}
C {devices/lab_pin.sym} 600 -520 0 0 {name=l11 sig_type=std_logic lab=rs[33:1],ns}
C {devices/lab_pin.sym} 580 -580 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 -400 0 1 {name=Minj L=1 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {injects into M3
while su is high} 1240 -475 0 0 0.16 0.16 {}
N 1220 -700 1220 -430 {lab=vdd}
N 1220 -370 1220 -300 {lab=ng}
N 1220 -300 1220 -200 {lab=ng}
N 1220 -200 1360 -200 {lab=ng}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 -560 0 1 {name=Mpull L=20 W=0.42 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {always on, long,
under 1 uA} 1495 -600 0 0 0.16 0.16 {}
N 1400 -700 1400 -590 {lab=vdd}
N 1440 -560 1480 -560 {lab=vss}
N 1480 -560 1480 0 {lab=vss}
N 1400 -530 1400 -400 {lab=su}
N 1400 -400 1400 -230 {lab=su}
N 1400 -400 1320 -400 {lab=su}
N 1320 -400 1260 -400 {lab=su}
C {devices/lab_wire.sym} 1360 -400 0 0 {name=l13 sig_type=std_logic lab=su}
C {devices/capa.sym} 1320 -370 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1320 -340 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 -200 0 0 {name=Msense L=2 W=4 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half an M3 unit, pulls su
down once M3 carries 2 uA} 1415 -155 0 0 0.16 0.16 {}
N 1400 -170 1400 0 {lab=vss}
T {SOURCED OUTPUTS} -100 40 0 0 0.35 0.35 {}
T {SUNK OUTPUTS} 1100 40 0 0 0.35 0.35 {}
C {devices/lab_pin.sym} -100 120 0 0 {name=l15 sig_type=std_logic lab=vdd}
N -100 120 50 120 {lab=vdd}
N 50 120 350 120 {lab=vdd}
N 350 120 650 120 {lab=vdd}
N 650 120 950 120 {lab=vdd}
C {devices/lab_pin.sym} -100 600 0 0 {name=l16 sig_type=std_logic lab=vss}
N -100 600 1250 600 {lab=vss}
N 1250 600 1550 600 {lab=vss}
N 1550 600 1850 600 {lab=vss}
N 1850 600 2150 600 {lab=vss}
N 2150 600 2450 600 {lab=vss}
N 2450 600 2750 600 {lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 70 240 0 1 {name=Mp_ib_buf_0 L=2 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 330 240 0 0 {name=Mp_ib_buf_1 L=2 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 50 120 50 210 {lab=vdd}
N 350 120 350 210 {lab=vdd}
N 90 240 200 240 {lab=pg}
N 200 240 310 240 {lab=pg}
N 200 240 200 180 {lab=pg}
C {devices/lab_pin.sym} 200 180 0 0 {name=l17 sig_type=std_logic lab=pg}
N 50 270 50 310 {lab=ib_buf}
N 350 270 350 310 {lab=ib_buf}
N 50 310 350 310 {lab=ib_buf}
N 350 310 500 310 {lab=ib_buf}
N 500 310 560 310 {lab=ib_buf}
C {devices/iopin.sym} 560 310 0 0 {name=p3 lab=ib_buf}
C {devices/capa.sym} 500 340 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 500 370 0 0 {name=l18 sig_type=std_logic lab=vss}
T {two M1 units, 20 uA, for each buffer} 50 400 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 670 240 0 1 {name=Mp_ib_buf_q_0 L=2 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 930 240 0 0 {name=Mp_ib_buf_q_1 L=2 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 650 120 650 210 {lab=vdd}
N 950 120 950 210 {lab=vdd}
N 690 240 800 240 {lab=pg}
N 800 240 910 240 {lab=pg}
N 800 240 800 180 {lab=pg}
C {devices/lab_pin.sym} 800 180 0 0 {name=l19 sig_type=std_logic lab=pg}
N 650 270 650 310 {lab=ib_buf_q}
N 950 270 950 310 {lab=ib_buf_q}
N 650 310 950 310 {lab=ib_buf_q}
N 950 310 1100 310 {lab=ib_buf_q}
N 1100 310 1160 310 {lab=ib_buf_q}
C {devices/iopin.sym} 1160 310 0 0 {name=p5 lab=ib_buf_q}
C {devices/capa.sym} 1100 340 0 0 {name=Cw6 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1270 480 0 1 {name=Mn_ib_ota_0 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1530 480 0 0 {name=Mn_ib_ota_1 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1250 510 1250 600 {lab=vss}
N 1550 510 1550 600 {lab=vss}
N 1290 480 1400 480 {lab=ng}
N 1400 480 1510 480 {lab=ng}
N 1400 480 1400 540 {lab=ng}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l21 sig_type=std_logic lab=ng}
N 1250 450 1250 410 {lab=ib_ota}
N 1550 450 1550 410 {lab=ib_ota}
N 1250 410 1550 410 {lab=ib_ota}
N 1550 410 1700 410 {lab=ib_ota}
N 1700 410 1760 410 {lab=ib_ota}
C {devices/iopin.sym} 1760 410 0 0 {name=p4 lab=ib_ota}
C {devices/capa.sym} 1700 440 0 0 {name=Cw7 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l22 sig_type=std_logic lab=vss}
T {two M3 units, 20 uA, for each OTA and the replica} 1250 630 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1870 480 0 1 {name=Mn_ib_ota_q_0 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2130 480 0 0 {name=Mn_ib_ota_q_1 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1850 510 1850 600 {lab=vss}
N 2150 510 2150 600 {lab=vss}
N 1890 480 2000 480 {lab=ng}
N 2000 480 2110 480 {lab=ng}
N 2000 480 2000 540 {lab=ng}
C {devices/lab_pin.sym} 2000 540 0 0 {name=l23 sig_type=std_logic lab=ng}
N 1850 450 1850 410 {lab=ib_ota_q}
N 2150 450 2150 410 {lab=ib_ota_q}
N 1850 410 2150 410 {lab=ib_ota_q}
N 2150 410 2300 410 {lab=ib_ota_q}
N 2300 410 2360 410 {lab=ib_ota_q}
C {devices/iopin.sym} 2360 410 0 0 {name=p6 lab=ib_ota_q}
C {devices/capa.sym} 2300 440 0 0 {name=Cw8 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2300 470 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2470 480 0 1 {name=Mn_ib_rep_0 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2730 480 0 0 {name=Mn_ib_rep_1 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2450 510 2450 600 {lab=vss}
N 2750 510 2750 600 {lab=vss}
N 2490 480 2600 480 {lab=ng}
N 2600 480 2710 480 {lab=ng}
N 2600 480 2600 540 {lab=ng}
C {devices/lab_pin.sym} 2600 540 0 0 {name=l25 sig_type=std_logic lab=ng}
N 2450 450 2450 410 {lab=ib_rep}
N 2750 450 2750 410 {lab=ib_rep}
N 2450 410 2750 410 {lab=ib_rep}
N 2750 410 2900 410 {lab=ib_rep}
N 2900 410 2960 410 {lab=ib_rep}
C {devices/iopin.sym} 2960 410 0 0 {name=p7 lab=ib_rep}
C {devices/capa.sym} 2900 440 0 0 {name=Cw9 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2900 470 0 0 {name=l26 sig_type=std_logic lab=vss}
T {CM REFERENCE DIVIDERS} -100 680 0 0 0.35 0.35 {}
T {Each divider is a string of equal units, so its ratio holds over corners and temperature.} -100 715 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} -100 750 0 0 {name=l27 sig_type=std_logic lab=vdd}
N -100 750 100 750 {lab=vdd}
N 100 750 600 750 {lab=vdd}
C {devices/lab_pin.sym} -100 1850 0 0 {name=l28 sig_type=std_logic lab=vss}
N -100 1850 80 1850 {lab=vss}
N 80 1850 100 1850 {lab=vss}
N 100 1850 260 1850 {lab=vss}
N 260 1850 400 1850 {lab=vss}
N 400 1850 580 1850 {lab=vss}
N 580 1850 600 1850 {lab=vss}
N 600 1850 760 1850 {lab=vss}
N 760 1850 900 1850 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 810 0 0 {name=Rb1 W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 890 0 0 {name=Rb2 W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 970 0 0 {name=Rb3 W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 1050 0 0 {name=Rb4 W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 1130 0 0 {name=Rb5 W=0.35 L=52 model=res_high_po spiceprefix=X mult=1}
N 100 750 100 780 {lab=vdd}
N 100 840 100 860 {}
N 100 920 100 930 {lab=vcmb}
N 100 930 100 940 {lab=vcmb}
N 100 1000 100 1020 {}
N 100 1080 100 1100 {}
N 100 1160 100 1850 {lab=vss}
N 80 810 80 890 {lab=vss}
N 80 890 80 970 {lab=vss}
N 80 970 80 1050 {lab=vss}
N 80 1050 80 1130 {lab=vss}
N 80 1130 80 1850 {lab=vss}
T {vcmb = 3/5 vdd,
6.8 uA at 1.8 V} 220 790 0 0 0.16 0.16 {}
N 100 930 260 930 {lab=vcmb}
N 260 930 400 930 {lab=vcmb}
N 400 930 460 930 {lab=vcmb}
C {devices/opin.sym} 460 930 0 0 {name=p9 lab=vcmb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1000 0 0 {name=Cb model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {0.5 pF, filters
the 63 kohm tap} 275 1050 0 0 0.16 0.16 {}
N 260 930 260 970 {lab=vcmb}
N 260 1030 260 1850 {lab=vss}
C {devices/capa.sym} 400 960 0 0 {name=Cw11 m=1 value=20f footprint=1206 device="wire load"}
N 400 990 400 1850 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 810 0 0 {name=Ro1 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 890 0 0 {name=Ro2 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 970 0 0 {name=Ro3 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 1050 0 0 {name=Ro4 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 1130 0 0 {name=Ro5 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 1210 0 0 {name=Ro6 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 1290 0 0 {name=Ro7 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 1370 0 0 {name=Ro8 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 1450 0 0 {name=Ro9 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 1530 0 0 {name=Ro10 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 1610 0 0 {name=Ro11 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 1690 0 0 {name=Ro12 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 1770 0 0 {name=Ro13 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
N 600 750 600 780 {lab=vdd}
N 600 840 600 860 {}
N 600 920 600 940 {}
N 600 1000 600 1020 {}
N 600 1080 600 1100 {}
N 600 1160 600 1180 {}
N 600 1240 600 1260 {}
N 600 1320 600 1340 {}
N 600 1400 600 1420 {}
N 600 1480 600 1490 {lab=vcmo}
N 600 1490 600 1500 {lab=vcmo}
N 600 1560 600 1580 {}
N 600 1640 600 1660 {}
N 600 1720 600 1740 {}
N 600 1800 600 1850 {lab=vss}
N 580 810 580 890 {lab=vss}
N 580 890 580 970 {lab=vss}
N 580 970 580 1050 {lab=vss}
N 580 1050 580 1130 {lab=vss}
N 580 1130 580 1210 {lab=vss}
N 580 1210 580 1290 {lab=vss}
N 580 1290 580 1370 {lab=vss}
N 580 1370 580 1450 {lab=vss}
N 580 1450 580 1530 {lab=vss}
N 580 1530 580 1610 {lab=vss}
N 580 1610 580 1690 {lab=vss}
N 580 1690 580 1770 {lab=vss}
N 580 1770 580 1850 {lab=vss}
T {vcmo = 4/13 vdd, 0.554 V
at 1.8 V, 4.8 uA} 720 790 0 0 0.16 0.16 {}
N 600 1490 760 1490 {lab=vcmo}
N 760 1490 900 1490 {lab=vcmo}
N 900 1490 960 1490 {lab=vcmo}
C {devices/opin.sym} 960 1490 0 0 {name=p8 lab=vcmo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1560 0 0 {name=Co model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {0.5 pF, filters
the 80 kohm tap} 775 1610 0 0 0.16 0.16 {}
N 760 1490 760 1530 {lab=vcmo}
N 760 1590 760 1850 {lab=vss}
C {devices/capa.sym} 900 1520 0 0 {name=Cw10 m=1 value=20f footprint=1206 device="wire load"}
N 900 1550 900 1850 {lab=vss}
T {Cw1 to Cw18 are estimated wire loads.} -100 1900 0 0 0.2 0.2 {}
T {SECOND REFERENCE} 1700 -840 0 0 0.35 0.35 {}
T {Mvr's VGS across Rx1 and Rx2 sets a threshold-referenced current. Against the
constant-gm current it is 22% low at tt and 29% high at ss_cold, where the
core's current falls with the mobility and the resistors. More than that at
ss_cold costs the OTA's differential margin.} 1700 -790 0 0 0.16 0.16 {}
T {REFERENCE START-UP} 2240 -840 0 0 0.35 0.35 {}
T {Mpull_x holds sux high until Msense_x, a copy
of Mvr, conducts. Until then Minj_x feeds xd.} 2240 -790 0 0 0.16 0.16 {}
T {RECTIFIER} 2560 -840 0 0 0.35 0.35 {}
T {Mcmp sinks one core unit from exc, so Mexc carries only the excess of
two reference copies over it. ib_ota and ib_ota_q are therefore twice the
larger of the two currents, and the reference's noise stays out at tt.} 2560 -790 0 0 0.16 0.16 {}
N 1400 -700 1780 -700 {lab=vdd}
N 1780 -700 2000 -700 {lab=vdd}
N 2000 -700 2140 -700 {lab=vdd}
N 2140 -700 2320 -700 {lab=vdd}
N 2320 -700 2600 -700 {lab=vdd}
N 2600 -700 2900 -700 {lab=vdd}
N 1480 0 1780 0 {lab=vss}
N 1780 0 2000 0 {lab=vss}
N 2000 0 2320 0 {lab=vss}
N 2320 0 2600 0 {lab=vss}
N 2600 0 2900 0 {lab=vss}
N 2900 0 3100 0 {lab=vss}
N 3100 0 3400 0 {lab=vss}
N 3400 0 3600 0 {lab=vss}
N 3600 0 3900 0 {lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 -560 0 1 {name=Mpd L=4 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {L 4, so the copies hold
their ratio over drain voltage} 1610 -665 0 0 0.16 0.16 {}
N 1780 -700 1780 -590 {lab=vdd}
N 1780 -530 1780 -460 {lab=xp}
N 1820 -560 1820 -460 {lab=xp}
N 1780 -460 1820 -460 {lab=xp}
N 1820 -560 1900 -560 {lab=xp}
N 1900 -560 1960 -560 {lab=xp}
C {devices/capa.sym} 1900 -530 0 0 {name=Cw14 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1900 -500 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1780 -460 1780 -330 {lab=xp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 -300 0 1 {name=Mfol L=1 W=4 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt follower, leaves Mpd
0.15 V at ss_cold} 1590 -330 0 0 0.16 0.16 {}
N 1780 -270 1780 -200 {lab=xs}
C {devices/lab_wire.sym} 1830 -200 0 0 {name=l32 sig_type=std_logic lab=xs}
N 1820 -300 1900 -300 {lab=xd}
N 1900 -300 1900 -400 {lab=xd}
N 1900 -400 2000 -400 {lab=xd}
N 1780 -200 1780 -170 {lab=xs}
C {sky130_fd_pr/res_high_po.sym} 1780 -140 0 0 {name=Rx1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
N 1780 -110 1780 -90 {}
C {sky130_fd_pr/res_high_po.sym} 1780 -60 0 0 {name=Rx2 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
N 1780 -30 1780 0 {lab=vss}
C {devices/lab_pin.sym} 1760 -140 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -60 0 0 {name=l34 sig_type=std_logic lab=vss}
T {divider width, 7% over tt at
ss_cold against 11% for the
1.41 unit. L 70 puts the
reference 22% under the core} 1800 -110 0 0 0.16 0.16 {}
N 1780 -200 1880 -200 {lab=xs}
N 1880 -200 1960 -200 {lab=xs}
C {devices/capa.sym} 1880 -170 0 0 {name=Cw13 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1880 -140 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 -200 0 0 {name=Mvr L=2 W=64 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak inversion at 5 uA,
so its VGS is mostly
threshold} 2015 -160 0 0 0.16 0.16 {}
N 2000 -170 2000 0 {lab=vss}
N 2000 -230 2000 -400 {lab=xd}
N 2000 -400 2000 -530 {lab=xd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1980 -560 0 0 {name=Mpx L=4 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2000 -700 2000 -590 {lab=vdd}
N 2000 -400 2060 -400 {lab=xd}
N 2060 -400 2140 -400 {lab=xd}
C {devices/capa.sym} 2060 -370 0 0 {name=Cw12 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2060 -340 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2160 -460 0 1 {name=Minj_x L=1 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {feeds xd while
sux is high} 2020 -520 0 0 0.16 0.16 {}
N 2140 -700 2140 -490 {lab=vdd}
N 2140 -430 2140 -400 {lab=xd}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -560 0 0 {name=Mpull_x L=20 W=0.42 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as Mpull,
under 1 uA} 2335 -600 0 0 0.16 0.16 {}
N 2320 -700 2320 -590 {lab=vdd}
C {devices/lab_pin.sym} 2280 -560 0 0 {name=l37 sig_type=std_logic lab=vss}
N 2320 -530 2320 -460 {lab=sux}
N 2180 -460 2240 -460 {lab=sux}
N 2240 -460 2320 -460 {lab=sux}
C {devices/lab_wire.sym} 2280 -460 0 0 {name=l38 sig_type=std_logic lab=sux}
C {devices/capa.sym} 2240 -430 0 0 {name=Cw16 m=1 value=2f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2240 -400 0 0 {name=l39 sig_type=std_logic lab=vss}
N 2320 -460 2320 -230 {lab=sux}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 -200 0 0 {name=Msense_x L=2 W=32 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of Mvr, 2.5 uA
once it runs} 2335 -160 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l40 sig_type=std_logic lab=xs}
N 2320 -170 2320 0 {lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2620 -560 0 1 {name=Mpo_a L=4 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2880 -560 0 0 {name=Mpo_b L=4 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {two Mpd copies, twice the
reference into exc} 2935 -600 0 0 0.16 0.16 {}
N 2600 -700 2600 -590 {lab=vdd}
N 2900 -700 2900 -590 {lab=vdd}
N 2640 -560 2750 -560 {lab=xp}
N 2750 -560 2860 -560 {lab=xp}
N 2750 -560 2750 -620 {lab=xp}
C {devices/lab_pin.sym} 2750 -620 0 0 {name=l41 sig_type=std_logic lab=xp}
N 2600 -530 2600 -460 {lab=exc}
N 2900 -530 2900 -460 {lab=exc}
N 2600 -460 2750 -460 {lab=exc}
N 2750 -460 2900 -460 {lab=exc}
C {devices/capa.sym} 2750 -430 0 0 {name=Cw15 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2750 -400 0 0 {name=l42 sig_type=std_logic lab=vss}
N 2600 -460 2600 -230 {lab=exc}
C {sky130_fd_pr/nfet3_01v8.sym} 2620 -200 0 1 {name=Mcmp L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one M3 unit,
sinks the core
current} 2460 -160 0 0 0.16 0.16 {}
N 2640 -200 2700 -200 {lab=ng}
C {devices/lab_pin.sym} 2700 -200 0 1 {name=l43 sig_type=std_logic lab=ng}
N 2600 -170 2600 0 {lab=vss}
N 2900 -460 2900 -300 {lab=exc}
N 2900 -300 2900 -230 {lab=exc}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 -200 0 0 {name=Mexc L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M3 unit, diode
for the excess} 2935 -160 0 0 0.16 0.16 {}
N 2860 -200 2860 -300 {lab=exc}
N 2860 -300 2900 -300 {lab=exc}
N 2900 -170 2900 0 {lab=vss}
N 2900 -300 3250 -300 {lab=exc}
C {devices/lab_wire.sym} 3000 -300 0 0 {name=l44 sig_type=std_logic lab=exc}
C {sky130_fd_pr/nfet3_01v8.sym} 3120 -200 0 1 {name=Mn_ib_ota_2 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3380 -200 0 0 {name=Mn_ib_ota_3 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3140 -200 3250 -200 {lab=exc}
N 3250 -200 3360 -200 {lab=exc}
N 3100 -170 3100 0 {lab=vss}
N 3400 -170 3400 0 {lab=vss}
N 3100 -230 3100 -260 {lab=ib_ota}
N 3400 -230 3400 -260 {lab=ib_ota}
N 3100 -260 3400 -260 {lab=ib_ota}
N 3400 -260 3460 -260 {lab=ib_ota}
N 3460 -260 3500 -260 {lab=ib_ota}
C {devices/lab_pin.sym} 3500 -260 0 1 {name=l45 sig_type=std_logic lab=ib_ota}
C {devices/capa.sym} 3460 -230 0 0 {name=Cw17 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3460 -200 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 3620 -200 0 1 {name=Mn_ib_ota_q_2 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3880 -200 0 0 {name=Mn_ib_ota_q_3 L=2 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3640 -200 3750 -200 {lab=exc}
N 3750 -200 3860 -200 {lab=exc}
N 3600 -170 3600 0 {lab=vss}
N 3900 -170 3900 0 {lab=vss}
N 3600 -230 3600 -260 {lab=ib_ota_q}
N 3900 -230 3900 -260 {lab=ib_ota_q}
N 3600 -260 3900 -260 {lab=ib_ota_q}
N 3900 -260 3960 -260 {lab=ib_ota_q}
N 3960 -260 4000 -260 {lab=ib_ota_q}
C {devices/lab_pin.sym} 4000 -260 0 1 {name=l47 sig_type=std_logic lab=ib_ota_q}
C {devices/capa.sym} 3960 -230 0 0 {name=Cw18 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3960 -200 0 0 {name=l48 sig_type=std_logic lab=vss}
N 3250 -300 3250 -200 {lab=exc}
N 3250 -300 3750 -300 {lab=exc}
N 3750 -300 3750 -200 {lab=exc}
T {two M3 units on the excess, as the two
from ng, for each OTA} 3100 -120 0 0 0.16 0.16 {}
C {devices/lab_wire.sym} 1860 -560 0 0 {name=l90 sig_type=std_logic lab=xp}
C {devices/lab_wire.sym} 1950 -400 0 0 {name=l91 sig_type=std_logic lab=xd}
