v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {COMMON-GATE HALVES} -200 -1200 0 0 0.5 0.5 {}
T {INPUT AND CIN} -1700 -1100 0 0 0.35 0.35 {}
T {GM BOOST} -1260 -1100 0 0 0.35 0.35 {}
T {COMMON GATE, TAIL AND LOADS} -900 -1100 0 0 0.35 0.35 {}
T {N HALF, MIRROR OF THE P HALF} 700 -1100 0 0 0.35 0.35 {}
T {BIAS} -1700 -100 0 0 0.35 0.35 {}
T {OUTPUT CMFB} -640 -100 0 0 0.35 0.35 {}
T {Cw1 to Cw13 are estimated wire loads.} -1700 720 0 0 0.2 0.2 {}
C {devices/iopin.sym} -1720 -1000 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1720 -200 0 1 {name=p2 lab=vss}
N -1720 -1000 -1160 -1000 {lab=vdd}
N -1160 -1000 -800 -1000 {lab=vdd}
N -800 -1000 -560 -1000 {lab=vdd}
N -560 -1000 560 -1000 {lab=vdd}
N 560 -1000 800 -1000 {lab=vdd}
N 800 -1000 1160 -1000 {lab=vdd}
N -1720 -200 -1480 -200 {lab=vss}
N -1480 -200 -1160 -200 {lab=vss}
N -1160 -200 -820 -200 {lab=vss}
N -820 -200 -800 -200 {lab=vss}
N -800 -200 800 -200 {lab=vss}
N 800 -200 820 -200 {lab=vss}
N 820 -200 1160 -200 {lab=vss}
N 1160 -200 1480 -200 {lab=vss}
C {devices/iopin.sym} -1680 -520 0 1 {name=p3 lab=inp}
N -1680 -520 -1600 -520 {lab=inp}
N -1600 -520 -1480 -520 {lab=inp}
N -1480 -520 -800 -520 {lab=inp}
C {devices/capa.sym} -1600 -490 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -1600 -460 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1480 -490 0 0 {name=Rdp W=6 L=0.80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1500 -490 0 0 {name=l2 sig_type=std_logic lab=vss}
T {about 105 ohm in series with Cin,
damps the boost loop, zero near 300 MHz} -1560 -590 0 0 0.16 0.16 {}
N -1480 -460 -1480 -445 {lab=cdp}
N -1480 -445 -1480 -430 {lab=cdp}
N -1480 -445 -1360 -445 {lab=cdp}
C {devices/lab_wire.sym} -1420 -445 0 0 {name=l3 sig_type=std_logic lab=cdp}
C {devices/capa.sym} -1360 -415 0 0 {name=Cw4 m=1 value=60f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -1360 -385 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1480 -400 0 0 {name=Cinp model=cap_mim_m3_1 W=28.68 L=28.68 MF=3 spiceprefix=X}
T {5 pF in three squares, small because
the booster's noise flows through it} -1470 -340 0 0 0.16 0.16 {}
N -1480 -370 -1480 -200 {lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1180 -760 0 0 {name=M6p L=0.5 W=48 nf=12 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1200 -760 0 0 {name=l5 sig_type=std_logic lab=pc}
T {booster load 0.12 mA, 12 x Mpc,
L 0.5 with M3 sets the gain of 20,
saturated down to 0.3 V} -1150 -725 0 0 0.16 0.16 {}
N -1160 -1000 -1160 -790 {lab=vdd}
N -1160 -730 -1160 -680 {lab=g1p}
N -1160 -680 -1160 -610 {lab=g1p}
N -1160 -680 -960 -680 {lab=g1p}
N -960 -680 -840 -680 {lab=g1p}
C {devices/lab_wire.sym} -1060 -680 0 0 {name=l6 sig_type=std_logic lab=g1p}
C {devices/capa.sym} -960 -650 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -960 -620 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1140 -580 0 1 {name=M3p L=0.2 W=160 nf=32 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {booster 0.12 mA, wide for gm/Id
near weak inversion, L 0.2
with M6 sets the gain of 20} -1400 -650 0 0 0.16 0.16 {}
N -1120 -580 -800 -580 {lab=inp}
N -1160 -550 -1160 -200 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} -800 -930 0 0 {name=R5p W=1 L=1.60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -820 -930 0 0 {name=l8 sig_type=std_logic lab=vss}
T {0.9 kohm, 0.23 V, noise against headroom at X} -785 -905 0 0 0.16 0.16 {}
N -800 -1000 -800 -960 {lab=vdd}
N -800 -900 -800 -870 {lab=lsp}
C {devices/lab_wire.sym} -800 -885 0 0 {name=l9 sig_type=std_logic lab=lsp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -820 -840 0 0 {name=M5p L=2 W=520 nf=52 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -840 -840 0 0 {name=l10 sig_type=std_logic lab=pb}
T {fixed load 0.26 mA, 26 x Mpr,
L 2 and wide for ro near 0.35 V} -785 -805 0 0 0.16 0.16 {}
N -800 -810 -800 -760 {lab=outp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -540 -840 0 1 {name=M8p L=1.5 W=12 nf=4 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -520 -840 0 1 {name=l11 sig_type=std_logic lab=cmc}
T {CM-controlled load 40 uA, 4 x Mdb,
narrow for low gm and a small gate} -550 -940 0 0 0.16 0.16 {}
N -560 -1000 -560 -870 {lab=vdd}
N -560 -810 -560 -760 {lab=outp}
N -800 -760 -560 -760 {lab=outp}
N -560 -760 -460 -760 {lab=outp}
N -460 -760 -380 -760 {lab=outp}
C {devices/iopin.sym} -380 -760 0 0 {name=p5 lab=outp}
C {devices/capa.sym} -460 -730 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -460 -700 0 0 {name=l12 sig_type=std_logic lab=vss}
N -800 -760 -800 -710 {lab=outp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -820 -680 0 0 {name=M1p L=0.15 W=120 nf=24 mult=1 body=inp ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {common gate, 0.3 mA in weak inversion,
lvt in a deep n-well with its p-well on the
source, so no body effect, g1 near 1.3 V} -785 -645 0 0 0.16 0.16 {}
N -800 -650 -800 -580 {lab=inp}
N -800 -580 -800 -520 {lab=inp}
N -800 -520 -800 -470 {lab=inp}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -820 -440 0 0 {name=M2p L=1 W=60 nf=15 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -840 -440 0 0 {name=l13 sig_type=std_logic lab=ibn}
T {tail 0.3 mA, 15 fingers of Mb} -785 -405 0 0 0.16 0.16 {}
N -800 -410 -800 -380 {lab=tsp}
C {devices/lab_wire.sym} -800 -395 0 0 {name=l14 sig_type=std_logic lab=tsp}
C {sky130_fd_pr/res_high_po.sym} -800 -350 0 0 {name=R2p W=1 L=1.60 model=res_high_po spiceprefix=X mult=1}
T {0.9 kohm, 0.27 V of degeneration cuts
the tail's thermal and flicker noise} -785 -315 0 0 0.16 0.16 {}
N -800 -320 -800 -200 {lab=vss}
N -820 -350 -820 -200 {lab=vss}
C {devices/iopin.sym} 1680 -520 0 0 {name=p4 lab=inn}
N 1680 -520 1600 -520 {lab=inn}
N 1600 -520 1480 -520 {lab=inn}
N 1480 -520 800 -520 {lab=inn}
C {devices/capa.sym} 1600 -490 0 1 {name=Cw5 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 -460 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1480 -490 0 1 {name=Rdn W=6 L=0.80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -490 0 1 {name=l16 sig_type=std_logic lab=vss}
N 1480 -460 1480 -445 {lab=cdn}
N 1480 -445 1480 -430 {lab=cdn}
N 1480 -445 1360 -445 {lab=cdn}
C {devices/lab_wire.sym} 1420 -445 0 1 {name=l17 sig_type=std_logic lab=cdn}
C {devices/capa.sym} 1360 -415 0 1 {name=Cw8 m=1 value=60f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 -385 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -400 0 1 {name=Cinn model=cap_mim_m3_1 W=28.68 L=28.68 MF=3 spiceprefix=X}
N 1480 -370 1480 -200 {lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1180 -760 0 1 {name=M6n L=0.5 W=48 nf=12 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 -760 0 1 {name=l19 sig_type=std_logic lab=pc}
N 1160 -1000 1160 -790 {lab=vdd}
N 1160 -730 1160 -680 {lab=g1n}
N 1160 -680 1160 -610 {lab=g1n}
N 1160 -680 960 -680 {lab=g1n}
N 960 -680 840 -680 {lab=g1n}
C {devices/lab_wire.sym} 1060 -680 0 1 {name=l20 sig_type=std_logic lab=g1n}
C {devices/capa.sym} 960 -650 0 1 {name=Cw6 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 960 -620 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1140 -580 0 0 {name=M3n L=0.2 W=160 nf=32 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1120 -580 800 -580 {lab=inn}
N 1160 -550 1160 -200 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -930 0 1 {name=R5n W=1 L=1.60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l22 sig_type=std_logic lab=vss}
N 800 -1000 800 -960 {lab=vdd}
N 800 -900 800 -870 {lab=lsn}
C {devices/lab_wire.sym} 800 -885 0 1 {name=l23 sig_type=std_logic lab=lsn}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 820 -840 0 1 {name=M5n L=2 W=520 nf=52 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -840 0 1 {name=l24 sig_type=std_logic lab=pb}
N 800 -810 800 -760 {lab=outn}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 -840 0 0 {name=M8n L=1.5 W=12 nf=4 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -840 0 0 {name=l25 sig_type=std_logic lab=cmc}
N 560 -1000 560 -870 {lab=vdd}
N 560 -810 560 -760 {lab=outn}
N 800 -760 560 -760 {lab=outn}
N 560 -760 460 -760 {lab=outn}
N 460 -760 380 -760 {lab=outn}
C {devices/iopin.sym} 380 -760 0 1 {name=p6 lab=outn}
C {devices/capa.sym} 460 -730 0 1 {name=Cw7 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 460 -700 0 1 {name=l26 sig_type=std_logic lab=vss}
N 800 -760 800 -710 {lab=outn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 820 -680 0 1 {name=M1n L=0.15 W=120 nf=24 mult=1 body=inn ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 800 -650 800 -580 {lab=inn}
N 800 -580 800 -520 {lab=inn}
N 800 -520 800 -470 {lab=inn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 820 -440 0 1 {name=M2n L=1 W=60 nf=15 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 -440 0 1 {name=l27 sig_type=std_logic lab=ibn}
N 800 -410 800 -380 {lab=tsn}
C {devices/lab_wire.sym} 800 -395 0 1 {name=l28 sig_type=std_logic lab=tsn}
C {sky130_fd_pr/res_high_po.sym} 800 -350 0 1 {name=R2n W=1 L=1.60 model=res_high_po spiceprefix=X mult=1}
N 800 -320 800 -200 {lab=vss}
N 820 -350 820 -200 {lab=vss}
C {devices/lab_pin.sym} -1720 0 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1720 640 0 0 {name=l30 sig_type=std_logic lab=vss}
N -1720 0 -1220 0 {lab=vdd}
N -1220 0 -920 0 {lab=vdd}
N -920 0 -560 0 {lab=vdd}
N -560 0 -320 0 {lab=vdd}
N -1720 640 -1540 640 {lab=vss}
N -1540 640 -1520 640 {lab=vss}
N -1520 640 -1240 640 {lab=vss}
N -1240 640 -1220 640 {lab=vss}
N -1220 640 -940 640 {lab=vss}
N -940 640 -920 640 {lab=vss}
N -920 640 -460 640 {lab=vss}
N -460 640 -440 640 {lab=vss}
C {devices/ipin.sym} -1700 300 0 0 {name=p9 lab=ibn}
N -1700 300 -1640 300 {lab=ibn}
N -1640 300 -1580 300 {lab=ibn}
N -1580 300 -1520 300 {lab=ibn}
N -1520 300 -1520 350 {lab=ibn}
N -1580 300 -1580 380 {lab=ibn}
N -1580 380 -1560 380 {lab=ibn}
C {devices/capa.sym} -1640 330 0 0 {name=Cw9 m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -1640 360 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1540 380 0 0 {name=Mb L=1 W=4 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {reference diode, 20 uA
from the bias cell} -1505 408 0 0 0.16 0.16 {}
N -1520 410 -1520 460 {lab=rb}
C {devices/lab_wire.sym} -1520 435 0 0 {name=l32 sig_type=std_logic lab=rb}
C {sky130_fd_pr/res_high_po.sym} -1520 490 0 0 {name=Rb W=1 L=40.37 model=res_high_po spiceprefix=X mult=1}
T {13.5 kohm, 0.27 V,
15 tails of degeneration} -1505 518 0 0 0.16 0.16 {}
N -1520 520 -1520 640 {lab=vss}
N -1540 490 -1540 640 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} -1220 80 0 0 {name=Rpr W=1 L=70.83 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1240 80 0 0 {name=l33 sig_type=std_logic lab=vss}
T {26 loads of degeneration} -1205 108 0 0 0.16 0.16 {}
N -1220 0 -1220 50 {lab=vdd}
N -1220 110 -1220 150 {lab=pr}
C {devices/lab_wire.sym} -1220 130 0 0 {name=l34 sig_type=std_logic lab=pr}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1240 180 0 0 {name=Mpr L=2 W=20 nf=2 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {load reference diode,
10 um fingers as M5} -1205 210 0 0 0.16 0.16 {}
N -1220 210 -1220 260 {lab=pb}
N -1220 260 -1220 350 {lab=pb}
N -1220 260 -1280 260 {lab=pb}
N -1280 260 -1280 180 {lab=pb}
N -1280 180 -1260 180 {lab=pb}
N -1280 260 -1320 260 {lab=pb}
C {devices/lab_pin.sym} -1320 260 0 0 {name=l35 sig_type=std_logic lab=pb}
C {devices/capa.sym} -1320 290 0 0 {name=Cw10 m=1 value=15f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -1320 320 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1240 380 0 0 {name=Mr1 L=1 W=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1260 380 0 0 {name=l37 sig_type=std_logic lab=ibn}
T {10 uA for the load reference} -1205 408 0 0 0.16 0.16 {}
N -1220 410 -1220 460 {lab=r1}
C {devices/lab_wire.sym} -1220 435 0 0 {name=l38 sig_type=std_logic lab=r1}
C {sky130_fd_pr/res_high_po.sym} -1220 490 0 0 {name=Rr1 W=1 L=81.91 model=res_high_po spiceprefix=X mult=1}
T {twice Rb for half
the width of Mb} -1205 518 0 0 0.16 0.16 {}
N -1220 520 -1220 640 {lab=vss}
N -1240 490 -1240 640 {lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -940 180 0 0 {name=Mpc L=0.5 W=4 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {booster reference diode, no
degeneration, for headroom} -905 210 0 0 0.16 0.16 {}
N -920 0 -920 150 {lab=vdd}
N -920 210 -920 260 {lab=pc}
N -920 260 -920 350 {lab=pc}
N -920 260 -980 260 {lab=pc}
N -980 260 -980 180 {lab=pc}
N -980 180 -960 180 {lab=pc}
N -980 260 -1020 260 {lab=pc}
C {devices/lab_pin.sym} -1020 260 0 0 {name=l39 sig_type=std_logic lab=pc}
C {devices/capa.sym} -1020 290 0 0 {name=Cw11 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -1020 320 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -940 380 0 0 {name=Mr2 L=1 W=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -960 380 0 0 {name=l41 sig_type=std_logic lab=ibn}
T {10 uA for the booster reference} -905 408 0 0 0.16 0.16 {}
N -920 410 -920 460 {lab=r2}
C {devices/lab_wire.sym} -920 435 0 0 {name=l42 sig_type=std_logic lab=r2}
C {sky130_fd_pr/res_high_po.sym} -920 490 0 0 {name=Rr2 W=1 L=81.91 model=res_high_po spiceprefix=X mult=1}
T {as Rr1} -905 518 0 0 0.16 0.16 {}
N -920 520 -920 640 {lab=vss}
N -940 490 -940 640 {lab=vss}
T {res_high_po at W 1 is about 380 ohm of heads plus 325 ohm
per um of body, so a ratio k is set by length as
L2 = k L1 + (k - 1) 1.17 um.} -1700 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -580 180 0 0 {name=Mda L=1.5 W=3 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {dummy diode
for balance} -545 210 0 0 0.16 0.16 {}
N -560 0 -560 150 {lab=vdd}
N -560 210 -560 260 {lab=cmd}
N -560 260 -560 350 {lab=cmd}
N -560 260 -620 260 {lab=cmd}
N -620 260 -620 180 {lab=cmd}
N -620 180 -600 180 {lab=cmd}
C {devices/lab_wire.sym} -560 305 0 0 {name=l43 sig_type=std_logic lab=cmd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -300 180 0 1 {name=Mdb L=1.5 W=3 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {master of the
M8 loads} -400 210 0 0 0.16 0.16 {}
N -320 0 -320 150 {lab=vdd}
N -320 210 -320 260 {lab=cmc}
N -320 260 -320 350 {lab=cmc}
N -320 260 -260 260 {lab=cmc}
N -260 260 -260 180 {lab=cmc}
N -260 180 -280 180 {lab=cmc}
N -260 260 -200 260 {lab=cmc}
C {devices/lab_pin.sym} -200 260 0 1 {name=l44 sig_type=std_logic lab=cmc}
C {devices/capa.sym} -200 290 0 0 {name=Cw12 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -200 320 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -720 380 0 0 {name=p7 lab=cms}
N -720 380 -680 380 {lab=cms}
N -680 380 -600 380 {lab=cms}
C {devices/capa.sym} -680 410 0 0 {name=Cw13 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -680 440 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -580 380 0 0 {name=M7a L=0.5 W=40 nf=8 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -300 380 0 1 {name=M7b L=0.5 W=40 nf=8 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {pair in weak inversion for headroom} -620 455 0 0 0.16 0.16 {}
C {devices/ipin.sym} -200 380 0 1 {name=p8 lab=vcmb}
N -280 380 -200 380 {lab=vcmb}
N -560 410 -560 440 {lab=ct}
N -560 440 -440 440 {lab=ct}
N -440 440 -320 440 {lab=ct}
N -320 440 -320 410 {lab=ct}
N -440 440 -440 470 {lab=ct}
C {devices/lab_wire.sym} -500 440 0 0 {name=l47 sig_type=std_logic lab=ct}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -460 500 0 0 {name=M9 L=1 W=1.2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -480 500 0 0 {name=l48 sig_type=std_logic lab=ibn}
T {tail 20 uA, width set by simulation} -425 528 0 0 0.16 0.16 {}
N -440 530 -440 560 {lab=r9}
C {devices/lab_wire.sym} -440 545 0 0 {name=l49 sig_type=std_logic lab=r9}
C {sky130_fd_pr/res_high_po.sym} -440 590 0 0 {name=R9 W=1 L=11.17 model=res_high_po spiceprefix=X mult=1}
T {4 kohm, 0.08 V, no room for more at ss_cold} -425 618 0 0 0.16 0.16 {}
N -440 620 -440 640 {lab=vss}
N -460 590 -460 640 {lab=vss}
