v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK} -940 -900 0 0 0.35 0.35 {}
T {STRONGARM, RESET WHILE CLK IS LOW} -420 -900 0 0 0.35 0.35 {}
T {OUTPUT INVERTERS} 720 -900 0 0 0.35 0.35 {}
T {SR LATCH} 1180 -900 0 0 0.35 0.35 {}
T {The right half mirrors the left one, device for device.} -420 -860 0 0 0.16 0.16 {}
T {Cw1 to Cw9 are estimated wire loads.} -940 80 0 0 0.2 0.2 {}
C {devices/iopin.sym} -960 -800 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -960 0 0 1 {name=p2 lab=vss}
N -960 -800 -800 -800 {lab=vdd}
N -800 -800 0 -800 {lab=vdd}
N 0 -800 900 -800 {lab=vdd}
N 900 -800 1200 -800 {lab=vdd}
N 1200 -800 1440 -800 {lab=vdd}
N -960 0 -800 0 {lab=vss}
N -800 0 -520 0 {lab=vss}
N -520 0 -400 0 {lab=vss}
N -400 0 -160 0 {lab=vss}
N -160 0 160 0 {lab=vss}
N 160 0 400 0 {lab=vss}
N 400 0 520 0 {lab=vss}
N 520 0 900 0 {lab=vss}
N 900 0 1200 0 {lab=vss}
C {devices/ipin.sym} -920 -380 0 0 {name=p3 lab=clk}
N -920 -380 -860 -380 {lab=clk}
N -860 -460 -860 -380 {lab=clk}
N -860 -380 -860 -300 {lab=clk}
N -860 -460 -840 -460 {lab=clk}
N -860 -300 -840 -300 {lab=clk}
C {sky130_fd_pr/pfet3_01v8.sym} -820 -460 0 0 {name=Mck2 L=0.15 W=2 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -820 -300 0 0 {name=Mck1 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clkb drives the tail
and the reset switches} -785 -245 0 0 0.16 0.16 {}
N -800 -800 -800 -490 {lab=vdd}
N -800 -430 -800 -380 {lab=clkb}
N -800 -380 -800 -330 {lab=clkb}
N -800 -380 -700 -380 {lab=clkb}
C {devices/lab_pin.sym} -700 -380 0 1 {name=l1 sig_type=std_logic lab=clkb}
N -800 -270 -800 0 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -700 0 0 {name=Mtail L=0.15 W=8 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -700 0 0 {name=l2 sig_type=std_logic lab=clkb}
T {tail switch, wide
for a fast evaluation} 105 -700 0 0 0.16 0.16 {}
N 0 -800 0 -730 {lab=vdd}
N 0 -670 0 -640 {lab=tail}
N 0 -640 -160 -640 {lab=tail}
N -160 -640 -160 -610 {lab=tail}
N 0 -640 160 -640 {lab=tail}
N 160 -640 160 -610 {lab=tail}
C {devices/lab_wire.sym} -80 -640 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/capa.sym} 0 -610 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 -580 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -620 -580 0 0 {name=p4 lab=inp}
N -620 -580 -200 -580 {lab=inp}
C {sky130_fd_pr/pfet3_01v8.sym} -180 -580 0 0 {name=Min1 L=1 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W L of 16 um2 for an
offset sigma near 1.3 mV} -420 -625 0 0 0.16 0.16 {}
N -160 -550 -160 -530 {lab=dia}
N -160 -530 -160 -470 {lab=dia}
N -160 -530 -300 -530 {lab=dia}
N -300 -530 -520 -530 {lab=dia}
N -520 -530 -520 -500 {lab=dia}
C {devices/lab_wire.sym} -230 -530 0 0 {name=l5 sig_type=std_logic lab=dia}
C {devices/capa.sym} -300 -500 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -300 -470 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -540 -470 0 0 {name=Mr3 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -560 -470 0 0 {name=l7 sig_type=std_logic lab=clkb}
T {clears the memory on dia} -505 -435 0 0 0.16 0.16 {}
N -520 -440 -520 0 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} -140 -440 0 1 {name=Mlp1 L=0.15 W=4 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -160 -410 -160 -380 {lab=outa}
N -160 -380 -160 -350 {lab=outa}
N -160 -350 -160 -290 {lab=outa}
N -160 -380 -240 -380 {lab=outa}
N -240 -380 -400 -380 {lab=outa}
N -400 -380 -400 -350 {lab=outa}
C {devices/lab_wire.sym} -320 -380 0 0 {name=l8 sig_type=std_logic lab=outa}
C {devices/capa.sym} -240 -350 0 0 {name=Cw4 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} -240 -320 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -420 -320 0 0 {name=Mr1 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 -320 0 0 {name=l10 sig_type=std_logic lab=clkb}
T {reset, small to
load outa lightly} -385 -270 0 0 0.16 0.16 {}
N -400 -290 -400 0 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -140 -260 0 1 {name=Mln1 L=0.15 W=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross-coupled pairs
regenerate} -60 -200 0 0 0.16 0.16 {}
N -160 -230 -160 0 {lab=vss}
N -120 -440 -100 -440 {lab=outb}
N -100 -440 -100 -310 {lab=outb}
N -100 -310 -100 -260 {lab=outb}
N -100 -260 -120 -260 {lab=outb}
N -100 -310 160 -310 {lab=outb}
N -160 -350 100 -350 {lab=outa}
C {devices/ipin.sym} 620 -580 0 1 {name=p5 lab=inn}
N 620 -580 200 -580 {lab=inn}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -580 0 1 {name=Min2 L=1 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 160 -550 160 -530 {lab=dib}
N 160 -530 160 -470 {lab=dib}
N 160 -530 300 -530 {lab=dib}
N 300 -530 520 -530 {lab=dib}
N 520 -530 520 -500 {lab=dib}
C {devices/lab_wire.sym} 230 -530 0 1 {name=l11 sig_type=std_logic lab=dib}
C {devices/capa.sym} 300 -500 0 1 {name=Cw3 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 540 -470 0 1 {name=Mr4 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -470 0 1 {name=l13 sig_type=std_logic lab=clkb}
N 520 -440 520 0 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -440 0 0 {name=Mlp2 L=0.15 W=4 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 160 -410 160 -380 {lab=outb}
N 160 -380 160 -310 {lab=outb}
N 160 -310 160 -290 {lab=outb}
N 160 -380 240 -380 {lab=outb}
N 240 -380 400 -380 {lab=outb}
N 400 -380 400 -350 {lab=outb}
C {devices/lab_wire.sym} 320 -380 0 1 {name=l14 sig_type=std_logic lab=outb}
C {devices/capa.sym} 240 -350 0 1 {name=Cw5 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 240 -320 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 420 -320 0 1 {name=Mr2 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -320 0 1 {name=l16 sig_type=std_logic lab=clkb}
N 400 -290 400 0 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 140 -260 0 0 {name=Mln2 L=0.15 W=2 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 -230 160 0 {lab=vss}
N 120 -440 100 -440 {lab=outa}
N 100 -440 100 -350 {lab=outa}
N 100 -350 100 -260 {lab=outa}
N 100 -260 120 -260 {lab=outa}
T {Small inverters load outa and outb equally whatever
the latch holds, so the last decision cannot pull the next.} 720 -860 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l17 sig_type=std_logic lab=vss}
N 820 -420 900 -420 {lab=vss}
N 900 -420 1200 -420 {lab=vss}
C {devices/lab_pin.sym} 820 -340 0 0 {name=l18 sig_type=std_logic lab=vdd}
N 820 -340 900 -340 {lab=vdd}
N 900 -340 1200 -340 {lab=vdd}
N 1200 -340 1440 -340 {lab=vdd}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l19 sig_type=std_logic lab=outb}
N 780 -600 840 -600 {lab=outb}
N 840 -700 840 -600 {lab=outb}
N 840 -600 840 -500 {lab=outb}
N 840 -700 860 -700 {lab=outb}
N 840 -500 860 -500 {lab=outb}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -700 0 0 {name=Mpib L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -500 0 0 {name=Mnib L=0.15 W=0.5 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -800 900 -730 {lab=vdd}
N 900 -670 900 -600 {lab=ib}
N 900 -600 900 -530 {lab=ib}
N 900 -470 900 -420 {lab=vss}
N 900 -600 1040 -600 {lab=ib}
N 1040 -600 1140 -600 {lab=ib}
C {devices/lab_wire.sym} 970 -600 0 0 {name=l20 sig_type=std_logic lab=ib}
C {devices/capa.sym} 1040 -570 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1040 -540 0 0 {name=l21 sig_type=std_logic lab=vss}
T {small, equal on both sides} 915 -462 0 0 0.16 0.16 {}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l22 sig_type=std_logic lab=outa}
N 780 -140 840 -140 {lab=outa}
N 840 -240 840 -140 {lab=outa}
N 840 -140 840 -40 {lab=outa}
N 840 -240 860 -240 {lab=outa}
N 840 -40 860 -40 {lab=outa}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -240 0 0 {name=Mpia L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -40 0 0 {name=Mnia L=0.15 W=0.5 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 900 -340 900 -270 {lab=vdd}
N 900 -210 900 -140 {lab=ia}
N 900 -140 900 -70 {lab=ia}
N 900 -10 900 0 {lab=vss}
N 900 -140 1040 -140 {lab=ia}
N 1040 -140 1140 -140 {lab=ia}
C {devices/lab_wire.sym} 970 -140 0 0 {name=l23 sig_type=std_logic lab=ia}
C {devices/capa.sym} 1040 -110 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1040 -80 0 0 {name=l24 sig_type=std_logic lab=vss}
T {NAND pair on the inverted outputs. outb
rises when inp is above inn, so ib sets q.} 1180 -860 0 0 0.16 0.16 {}
N 1140 -700 1140 -600 {lab=ib}
N 1140 -600 1140 -580 {lab=ib}
N 1140 -700 1160 -700 {lab=ib}
N 1140 -580 1160 -580 {lab=ib}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 -700 0 0 {name=Mpq1 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1460 -700 0 1 {name=Mpq2 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 -580 0 0 {name=Mnq1 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 -500 0 1 {name=Mnq2 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 -800 1200 -730 {lab=vdd}
N 1440 -800 1440 -730 {lab=vdd}
N 1200 -670 1200 -640 {lab=q}
N 1440 -670 1440 -640 {lab=q}
N 1200 -640 1440 -640 {lab=q}
N 1200 -640 1200 -610 {lab=q}
N 1200 -550 1200 -530 {lab=sq}
C {devices/lab_wire.sym} 1200 -540 0 0 {name=l25 sig_type=std_logic lab=sq}
N 1200 -470 1200 -420 {lab=vss}
N 1440 -640 1560 -640 {lab=q}
N 1560 -640 1620 -640 {lab=q}
N 1620 -640 1680 -640 {lab=q}
C {devices/opin.sym} 1680 -640 0 0 {name=p6 lab=q}
C {devices/capa.sym} 1620 -610 0 0 {name=Cw8 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1620 -580 0 0 {name=l26 sig_type=std_logic lab=vss}
N 1480 -700 1520 -700 {lab=qb}
N 1520 -700 1520 -500 {lab=qb}
N 1520 -500 1520 -180 {lab=qb}
N 1240 -500 1520 -500 {lab=qb}
N 1140 -240 1140 -140 {lab=ia}
N 1140 -140 1140 -120 {lab=ia}
N 1140 -240 1160 -240 {lab=ia}
N 1140 -120 1160 -120 {lab=ia}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 -240 0 0 {name=Mpqb1 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1460 -240 0 1 {name=Mpqb2 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 -120 0 0 {name=Mnqb1 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1220 -40 0 1 {name=Mnqb2 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1200 -340 1200 -270 {lab=vdd}
N 1440 -340 1440 -270 {lab=vdd}
N 1200 -210 1200 -180 {lab=qb}
N 1440 -210 1440 -180 {lab=qb}
N 1200 -180 1440 -180 {lab=qb}
N 1200 -180 1200 -150 {lab=qb}
N 1200 -90 1200 -70 {lab=sqb}
C {devices/lab_wire.sym} 1200 -80 0 0 {name=l27 sig_type=std_logic lab=sqb}
N 1200 -10 1200 0 {lab=vss}
N 1440 -180 1520 -180 {lab=qb}
N 1520 -180 1620 -180 {lab=qb}
N 1620 -180 1680 -180 {lab=qb}
C {devices/opin.sym} 1680 -180 0 0 {name=p7 lab=qb}
C {devices/capa.sym} 1620 -150 0 0 {name=Cw9 m=1 value=3f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l28 sig_type=std_logic lab=vss}
N 1560 -640 1560 -240 {lab=q}
N 1560 -240 1560 -40 {lab=q}
N 1480 -240 1560 -240 {lab=q}
N 1240 -40 1560 -40 {lab=q}
T {all 1 um, minimum length} 1250 -20 0 0 0.16 0.16 {}
