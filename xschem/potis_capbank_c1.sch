v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C = 3.782 pF + code x 0.1525 pF} -400 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=bot}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=d0}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=d1}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=d2}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=d3}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=d4}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cfix model=cap_mim_m3_1 W=24.92 L=24.92 MF=3 spiceprefix=X}
T {0.62 of nominal, 3 squares} 20 20 0 0 0.2 0.2 {}
N 0 -30 0 -80 {lab=top}
N 0 30 0 200 {lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cu0 model=cap_mim_m3_1 W=8.54 L=8.54 MF=1 spiceprefix=X}
T {1 units} 220 20 0 0 0.2 0.2 {}
N 200 -30 200 -80 {lab=top}
N 0 -80 200 -80 {lab=top}
N 200 30 200 50 {lab=b0}
N 200 50 200 70 {lab=b0}
N 200 50 260 50 {lab=b0}
C {devices/lab_wire.sym} 230 50 0 0 {name=l1 sig_type=std_logic lab=b0}
C {devices/capa.sym} 260 80 0 0 {name=Cw2 m=1 value=4.44f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 260 110 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 100 2 1 {name=M0 L=0.15 W=2.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 120 130 0 0 {name=Rg0 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
T {50 kohm, gate isolation} 20 170 0 0 0.2 0.2 {}
N 120 100 160 100 {lab=g0}
C {devices/lab_wire.sym} 140 100 0 0 {name=l3 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 120 160 0 0 {name=l4 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 100 130 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 100 0 1 {name=l6 sig_type=std_logic lab=vss}
T {source at vcmo on the OTA input, 0.16 ns at ss_hot} 220 140 0 0 0.2 0.2 {}
N 200 130 200 200 {lab=bot}
N 0 200 200 200 {lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Cu1 model=cap_mim_m3_1 W=8.54 L=8.54 MF=2 spiceprefix=X}
T {2 units} 420 20 0 0 0.2 0.2 {}
N 400 -30 400 -80 {lab=top}
N 200 -80 400 -80 {lab=top}
N 400 30 400 50 {lab=b1}
N 400 50 400 70 {lab=b1}
N 400 50 460 50 {lab=b1}
C {devices/lab_wire.sym} 430 50 0 0 {name=l7 sig_type=std_logic lab=b1}
C {devices/capa.sym} 460 80 0 0 {name=Cw3 m=1 value=6.88f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 460 110 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 100 2 1 {name=M1 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 320 130 0 0 {name=Rg1 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
N 320 100 360 100 {lab=g1}
C {devices/lab_wire.sym} 340 100 0 0 {name=l9 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 320 160 0 0 {name=l10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 x M0} 420 140 0 0 0.2 0.2 {}
N 400 130 400 200 {lab=bot}
N 200 200 400 200 {lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cu2 model=cap_mim_m3_1 W=8.54 L=8.54 MF=4 spiceprefix=X}
T {4 units} 620 20 0 0 0.2 0.2 {}
N 600 -30 600 -80 {lab=top}
N 400 -80 600 -80 {lab=top}
N 600 30 600 50 {lab=b2}
N 600 50 600 70 {lab=b2}
N 600 50 660 50 {lab=b2}
C {devices/lab_wire.sym} 630 50 0 0 {name=l13 sig_type=std_logic lab=b2}
C {devices/capa.sym} 660 80 0 0 {name=Cw4 m=1 value=11.8f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 660 110 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 100 2 1 {name=M2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 520 130 0 0 {name=Rg2 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
N 520 100 560 100 {lab=g2}
C {devices/lab_wire.sym} 540 100 0 0 {name=l15 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 520 160 0 0 {name=l16 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 500 130 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 100 0 1 {name=l18 sig_type=std_logic lab=vss}
T {4 x M0} 620 140 0 0 0.2 0.2 {}
N 600 130 600 200 {lab=bot}
N 400 200 600 200 {lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cu3 model=cap_mim_m3_1 W=8.54 L=8.54 MF=8 spiceprefix=X}
T {8 units} 820 20 0 0 0.2 0.2 {}
N 800 -30 800 -80 {lab=top}
N 600 -80 800 -80 {lab=top}
N 800 30 800 50 {lab=b3}
N 800 50 800 70 {lab=b3}
N 800 50 860 50 {lab=b3}
C {devices/lab_wire.sym} 830 50 0 0 {name=l19 sig_type=std_logic lab=b3}
C {devices/capa.sym} 860 80 0 0 {name=Cw5 m=1 value=21.5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 860 110 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 100 2 1 {name=M3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 720 130 0 0 {name=Rg3 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
N 720 100 760 100 {lab=g3}
C {devices/lab_wire.sym} 740 100 0 0 {name=l21 sig_type=std_logic lab=g3}
C {devices/lab_pin.sym} 720 160 0 0 {name=l22 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 700 130 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {8 x M0} 820 140 0 0 0.2 0.2 {}
N 800 130 800 200 {lab=bot}
N 600 200 800 200 {lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Cu4 model=cap_mim_m3_1 W=8.54 L=8.54 MF=16 spiceprefix=X}
T {16 units} 1020 20 0 0 0.2 0.2 {}
N 1000 -30 1000 -80 {lab=top}
N 800 -80 1000 -80 {lab=top}
N 1000 30 1000 50 {lab=b4}
N 1000 50 1000 70 {lab=b4}
N 1000 50 1060 50 {lab=b4}
C {devices/lab_wire.sym} 1030 50 0 0 {name=l25 sig_type=std_logic lab=b4}
C {devices/capa.sym} 1060 80 0 0 {name=Cw6 m=1 value=41f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 100 2 1 {name=M4 L=0.15 W=40 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 920 130 0 0 {name=Rg4 W=0.35 L=49 model=res_high_po spiceprefix=X mult=1}
N 920 100 960 100 {lab=g4}
C {devices/lab_wire.sym} 940 100 0 0 {name=l27 sig_type=std_logic lab=g4}
C {devices/lab_pin.sym} 920 160 0 0 {name=l28 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 900 130 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {16 x M0} 1020 140 0 0 0.2 0.2 {}
N 1000 130 1000 200 {lab=bot}
N 800 200 1000 200 {lab=bot}
C {devices/capa.sym} -100 230 0 0 {name=Cw1 m=1 value=0.0605p footprint=1206 device="wire load"}
N -100 200 0 200 {lab=bot}
C {devices/lab_pin.sym} -100 260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/capa.sym} -100 -50 0 0 {name=Cw7 m=1 value=18.3f footprint=1206 device="wire load"}
N -100 -80 0 -80 {lab=top}
C {devices/lab_pin.sym} -100 -20 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -80 0 1 {name=l33 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l34 sig_type=std_logic lab=bot}
