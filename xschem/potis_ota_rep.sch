v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS AND POWER-DOWN} -3860 -1320 0 0 0.4 0.4 {}
T {OUTPUT STAGE} -1240 -1320 0 0 0.4 0.4 {}
T {INPUT PAIR AND TAIL} 0 -1320 0 0 0.4 0.4 {hcenter=true}
T {OUTPUT STAGE} 1240 -1320 0 1 0.4 0.4 {}
T {COMMON-MODE SENSE} 1420 -1320 0 0 0.4 0.4 {}
T {CMFB AMPLIFIER} 2420 -1320 0 0 0.4 0.4 {}
T {CMFB SLOW PATH AND LOAD REFERENCE} 3700 -1320 0 0 0.4 0.4 {}
T {DEGENERATED LOADS} 0 -340 0 0 0.3 0.3 {hcenter=true}
T {MILLER COMPENSATION} -830 -590 0 0 0.25 0.25 {}
T {MILLER COMPENSATION} 830 -590 0 1 0.25 0.25 {}
N -3900 -1200 4240 -1200 {lab=vdd}
N -3900 0 4580 0 {lab=vss}
C {devices/iopin.sym} -3900 -1200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -3900 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -260 -1010 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 260 -1010 0 1 {name=p4 lab=inn}
C {devices/opin.sym} -1200 -500 0 1 {name=p5 lab=outp}
C {devices/opin.sym} 1200 -500 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 3330 -970 0 1 {name=p7 lab=vcm}
C {devices/iopin.sym} -3600 -720 0 1 {name=p8 lab=ibp}
C {devices/ipin.sym} -3850 -400 0 0 {name=p9 lab=pd}
C {sky130_fd_pr/pfet3_01v8.sym} -3720 -460 0 0 {name=MB12 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -3720 -340 0 0 {name=MB13 L=0.15 W=0.42 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -3700 -490 -3700 -1200 {lab=vdd}
N -3700 -310 -3700 0 {lab=vss}
N -3700 -430 -3700 -370 {lab=pdb}
N -3740 -460 -3740 -340 {lab=pd}
N -3850 -400 -3740 -400 {lab=pd}
N -3700 -400 -3620 -400 {lab=pdb}
C {devices/lab_pin.sym} -3620 -400 0 1 {name=l1 sig_type=std_logic lab=pdb}
T {MB12, MB13: pd inverter} -3860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -3500 -800 0 0 {name=MB2 L=0.15 W=4 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -3300 -800 0 0 {name=MB18 L=0.15 W=4 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -3520 -800 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -3320 -800 0 0 {name=l3 sig_type=std_logic lab=pdb}
N -3480 -830 -3280 -830 {lab=pb}
N -3280 -830 -2860 -830 {lab=pb}
N -3480 -770 -3280 -770 {lab=ibp}
N -3480 -770 -3480 -720 {lab=ibp}
N -3600 -720 -3480 -720 {lab=ibp}
C {devices/lab_wire.sym} -2920 -830 0 0 {name=l4 sig_type=std_logic lab=pb}
T {MB2, MB18: pass switch into the bias diode.
MB18 is there because at ss_cold MB2
alone has 0.8 V of VSG and starves the bias.} -3560 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -3100 -1110 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -3120 -1110 0 0 {name=l5 sig_type=std_logic lab=pdb}
N -3080 -1140 -3080 -1200 {lab=vdd}
N -3080 -1080 -3080 -830 {lab=pb}
T {MB3: power-down pull-up} -3070 -1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -2840 -1110 0 1 {name=MB1 L=1 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -2620 -1110 0 0 {name=MB4 L=1 W=16 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -2860 -1140 -2860 -1200 {lab=vdd}
N -2860 -1080 -2860 -830 {lab=pb}
N -2820 -1110 -2640 -1110 {lab=pb}
N -2790 -1110 -2790 -1050 {lab=pb}
N -2860 -1050 -2790 -1050 {lab=pb}
N -2600 -1140 -2600 -1200 {lab=vdd}
N -2600 -1080 -2600 -250 {lab=nb}
T {MB1: mirror unit, 20 uA from ibp,
lvt for tail headroom at ss_cold} -2850 -1010 0 0 0.2 0.2 {}
T {MB4: 20 uA to the NMOS bias} -2850 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -2580 -220 0 1 {name=MB5 L=1 W=8 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -2380 -220 0 0 {name=MB9 L=1 W=12.6 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -2600 -190 -2600 0 {lab=vss}
N -2560 -220 -2400 -220 {lab=nb}
N -2530 -220 -2530 -280 {lab=nb}
N -2600 -280 -2530 -280 {lab=nb}
N -2360 -190 -2360 0 {lab=vss}
C {devices/lab_wire.sym} -2420 -220 0 0 {name=l6 sig_type=std_logic lab=nb}
T {MB5: NMOS mirror unit, 20 uA} -2850 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -2760 -420 0 0 {name=MB14 L=0.15 W=0.42 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2780 -420 0 0 {name=l7 sig_type=std_logic lab=pd}
N -2740 -450 -2740 -480 {lab=nb}
N -2740 -480 -2600 -480 {lab=nb}
N -2740 -390 -2740 0 {lab=vss}
T {MB14: power-down pull-down} -2850 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -2380 -1110 0 0 {name=MB16 L=1 W=8 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -2400 -1110 0 0 {name=l8 sig_type=std_logic lab=pb}
N -2360 -1140 -2360 -1200 {lab=vdd}
N -2360 -1080 -2360 -730 {lab=vbo}
C {sky130_fd_pr/res_high_po.sym} -2360 -700 0 0 {name=R8 W=0.35 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -2380 -700 0 0 {name=l9 sig_type=std_logic lab=vss}
N -2360 -670 -2360 -250 {lab=vbd}
T {MB16: 10 uA through R8} -2340 -1050 0 0 0.2 0.2 {}
T {R8: 0.4 V shift at 10 uA, so MB10
sees about the output VSD} -2340 -840 0 0 0.2 0.2 {}
T {MB9: 31.5 uA. Less the 10 uA
of R8, 21.5 uA is left for MB10.} -2340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -2160 -1110 0 0 {name=MB11 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2180 -1110 0 0 {name=l10 sig_type=std_logic lab=pdb}
N -2140 -1140 -2140 -1200 {lab=vdd}
N -2140 -1080 -2140 -900 {lab=vbo}
N -2360 -900 -1980 -900 {lab=vbo}
N -1980 -900 -1980 -1110 {lab=vbo}
N -1980 -1110 -1920 -1110 {lab=vbo}
C {devices/lab_wire.sym} -2200 -900 0 0 {name=l11 sig_type=std_logic lab=vbo}
T {MB11: power-down pull-up} -2130 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1900 -1110 0 0 {name=MB10 L=0.15 W=4.5 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -1880 -1140 -1880 -1200 {lab=vdd}
N -1880 -1080 -1880 -790 {lab=vbr}
C {devices/lab_wire.sym} -1880 -930 3 0 {name=l12 sig_type=std_logic lab=vbr}
T {MB10: M14 at 1/32, drain
held near the output level} -1870 -1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1900 -760 0 0 {name=MB17 L=0.5 W=40 nf=4 mult=1 body=vbr ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1920 -760 0 0 {name=l13 sig_type=std_logic lab=vss}
N -1880 -730 -1880 -600 {lab=vbd}
N -2360 -600 -1660 -600 {lab=vbd}
C {devices/lab_wire.sym} -2100 -600 0 0 {name=l14 sig_type=std_logic lab=vbd}
T {MB17: holds vbr at least one
VSG above vss when cold} -1870 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1660 -760 2 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N -1660 -790 -1660 -1200 {lab=vdd}
N -1660 -730 -1660 -600 {lab=vbd}
T {C7: dominant pole
of the replica loop} -1640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -20 -1110 0 0 {name=M1 L=1 W=480 nf=30 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -100 -1110 0 0 {name=l15 sig_type=std_logic lab=pb}
N -100 -1110 -40 -1110 {lab=pb}
N 0 -1140 0 -1200 {lab=vdd}
N 0 -1080 0 -1060 {lab=tail}
T {M1: tail 0.6 mA, 30 units} 110 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -160 -1010 0 0 {name=M2 L=0.35 W=240 nf=24 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 160 -1010 0 1 {name=M3 L=0.35 W=240 nf=24 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -140 -1060 140 -1060 {lab=tail}
N -140 -1060 -140 -1040 {lab=tail}
N 140 -1060 140 -1040 {lab=tail}
C {devices/lab_wire.sym} -60 -1060 0 0 {name=l16 sig_type=std_logic lab=tail}
N -260 -1010 -180 -1010 {lab=inp}
N 180 -1010 260 -1010 {lab=inn}
T {M2, M3: gm/Id 12. No cascode, because
its source pole cost more margin
than its gain was worth.} -120 -940 0 0 0.2 0.2 {}
N -140 -980 -140 -250 {lab=ap}
N 140 -980 140 -250 {lab=an}
N -140 -600 -850 -600 {lab=ap}
N 140 -600 850 -600 {lab=an}
C {devices/lab_wire.sym} -280 -600 0 0 {name=l17 sig_type=std_logic lab=ap}
C {devices/lab_wire.sym} 320 -600 0 0 {name=l18 sig_type=std_logic lab=an}
C {sky130_fd_pr/nfet3_01v8.sym} -120 -220 0 1 {name=M9 L=1 W=120 nf=30 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120 -220 0 0 {name=M8 L=1 W=120 nf=30 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -100 -220 100 -220 {lab=nl}
N 0 -220 0 -170 {lab=nl}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l19 sig_type=std_logic lab=nl}
C {sky130_fd_pr/res_high_po.sym} -140 -100 0 0 {name=R10 W=1.41 L=1.7 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 140 -100 0 1 {name=R9 W=1.41 L=1.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l21 sig_type=std_logic lab=vss}
N -140 -190 -140 -130 {lab=sp}
N 140 -190 140 -130 {lab=sn}
N -140 -70 -140 0 {lab=vss}
N 140 -70 140 0 {lab=vss}
C {devices/lab_wire.sym} -140 -145 3 0 {name=l22 sig_type=std_logic lab=sp}
C {devices/lab_wire.sym} 140 -145 3 0 {name=l23 sig_type=std_logic lab=sn}
T {M8, M9: loads of 0.3 mA, 30 times
the load reference MB21} -380 -300 0 0 0.2 0.2 {}
T {R9, R10: 0.2 V at 0.3 mA cuts
the load noise to a third} 180 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} -980 -800 0 1 {name=M14 L=0.15 W=144 nf=32 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -980 -220 0 1 {name=M12 L=0.15 W=160 nf=16 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -1000 -830 -1000 -1200 {lab=vdd}
N -1000 -190 -1000 0 {lab=vss}
N -1000 -770 -1000 -250 {lab=outp}
N -1200 -500 -1000 -500 {lab=outp}
C {sky130_fd_pr/pfet3_01v8.sym} 980 -800 0 0 {name=M15 L=0.15 W=144 nf=32 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 -220 0 0 {name=M13 L=0.15 W=160 nf=16 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1000 -830 1000 -1200 {lab=vdd}
N 1000 -190 1000 0 {lab=vss}
N 1000 -770 1000 -250 {lab=outn}
N 1000 -500 1200 -500 {lab=outn}
T {M14, M15: pull side,
32 fingers of MB10,
0.8 mA at tt} -1240 -900 0 0 0.2 0.2 {}
T {M12, M13: lvt keeps the gain node
near 0.63 V, gm/Id 17 at 0.8 mA.
Wider loads the gain node
more than it adds.} -1240 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -1080 -380 0 1 {name=M22 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1060 -380 0 1 {name=l24 sig_type=std_logic lab=pd}
N -1100 -410 -1100 -500 {lab=outp}
N -1100 -350 -1100 0 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 -380 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -380 0 0 {name=l25 sig_type=std_logic lab=pd}
N 1100 -410 1100 -500 {lab=outn}
N 1100 -350 1100 0 {lab=vss}
T {M22, M23: hold the outputs
at vss in power-down} -1240 -300 0 0 0.2 0.2 {}
N -960 -800 -850 -800 {lab=hp}
N 960 -800 850 -800 {lab=hn}
C {devices/lab_wire.sym} -880 -800 0 0 {name=l26 sig_type=std_logic lab=hp}
C {devices/lab_wire.sym} 920 -800 0 0 {name=l27 sig_type=std_logic lab=hn}
C {sky130_fd_pr/res_high_po.sym} -850 -900 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 850 -900 0 1 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -870 -900 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -900 0 1 {name=l29 sig_type=std_logic lab=vss}
N -850 -870 -850 -800 {lab=hp}
N 850 -870 850 -800 {lab=hn}
N -850 -930 -850 -970 {lab=vbo}
N 850 -930 850 -970 {lab=vbo}
C {devices/lab_pin.sym} -850 -970 0 1 {name=l30 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 850 -970 0 0 {name=l31 sig_type=std_logic lab=vbo}
T {R1, R2: 200 k sets the PMOS gate DC} -780 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 -700 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -700 0 1 {name=C2 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N -850 -800 -850 -730 {lab=hp}
N 850 -800 850 -730 {lab=hn}
N -850 -670 -850 -600 {lab=ap}
N 850 -670 850 -600 {lab=an}
T {C1, C2: couple the gain node to the
PMOS gate, corner 0.4 MHz with R1} -700 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -850 -500 0 0 {name=R3 W=1.41 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 850 -500 0 1 {name=R4 W=1.41 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -870 -500 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -500 0 1 {name=l33 sig_type=std_logic lab=vss}
N -850 -600 -850 -530 {lab=ap}
N 850 -600 850 -530 {lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 -380 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -380 0 1 {name=C4 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N -850 -470 -850 -410 {lab=zp}
N 850 -470 850 -410 {lab=zn}
C {devices/lab_wire.sym} -850 -425 3 0 {name=l34 sig_type=std_logic lab=zp}
C {devices/lab_wire.sym} 850 -425 3 0 {name=l35 sig_type=std_logic lab=zn}
N -850 -350 -850 -320 {lab=outp}
N -850 -320 -1000 -320 {lab=outp}
N 850 -350 850 -320 {lab=outn}
N 850 -320 1000 -320 {lab=outn}
T {R3, R4: about 620 ohm, best DM phase
margin in the filter with the crossings} -570 -520 0 0 0.2 0.2 {}
T {C3, C4: 5 pF. The replica integrator runs
the OTA near unity feedback, where the
filter's 0.17 pF leaves it ringing.} -570 -420 0 0 0.2 0.2 {}
N -600 -600 -600 -220 {lab=ap}
N -960 -220 -600 -220 {lab=ap}
N 600 -600 600 -220 {lab=an}
N 960 -220 600 -220 {lab=an}
C {sky130_fd_pr/nfet3_01v8.sym} -820 -160 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -840 -160 0 0 {name=l36 sig_type=std_logic lab=pd}
N -800 -190 -800 -220 {lab=ap}
N -800 -130 -800 0 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 820 -160 0 1 {name=M25 L=0.15 W=0.42 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -160 0 1 {name=l37 sig_type=std_logic lab=pd}
N 800 -190 800 -220 {lab=an}
N 800 -130 800 0 {lab=vss}
T {M24, M25: keep M12 and
M13 off in power-down} -780 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -760 0 0 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2200 -760 0 1 {name=l39 sig_type=std_logic lab=outn}
N 1400 -760 1660 -760 {lab=outp}
N 1460 -760 1460 -730 {lab=outp}
N 1660 -760 1660 -730 {lab=outp}
N 1940 -760 2200 -760 {lab=outn}
N 1940 -760 1940 -730 {lab=outn}
N 2140 -760 2140 -730 {lab=outn}
C {sky130_fd_pr/res_high_po.sym} 1460 -700 0 0 {name=R5 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 -700 0 0 {name=C5 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -700 0 1 {name=C6 model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2140 -700 0 1 {name=R6 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -700 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 -700 0 1 {name=l41 sig_type=std_logic lab=vss}
N 1460 -670 1460 -620 {lab=cms}
N 1460 -620 2140 -620 {lab=cms}
N 2140 -670 2140 -620 {lab=cms}
N 1660 -670 1660 -620 {lab=cms}
N 1940 -670 1940 -620 {lab=cms}
C {devices/lab_wire.sym} 1760 -620 0 0 {name=l42 sig_type=std_logic lab=cms}
T {R5, R6: CM sense, light
against the T-network} 1400 -900 0 0 0.2 0.2 {}
T {C5, C6: zero at 50 MHz
in the CM loop} 1880 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -540 0 0 {name=R7 W=1.41 L=0.55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 -540 0 0 {name=l43 sig_type=std_logic lab=vss}
N 1800 -620 1800 -570 {lab=cms}
N 1800 -510 1800 -460 {lab=cmg}
N 1800 -460 2400 -460 {lab=cmg}
N 2400 -460 2400 -970 {lab=cmg}
N 2400 -970 2560 -970 {lab=cmg}
C {devices/lab_wire.sym} 2100 -460 0 0 {name=l44 sig_type=std_logic lab=cmg}
T {R7: one filter resistor unit. L 0.55, because
0.5 leaves too little body between the heads
for Magic's poly rule.} 1420 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2730 -1110 0 0 {name=M16 L=1 W=64 nf=4 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2710 -1110 0 0 {name=l45 sig_type=std_logic lab=pb}
N 2750 -1140 2750 -1200 {lab=vdd}
N 2750 -1080 2750 -1000 {lab=ct}
T {M16: CMFB tail 80 uA} 2860 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2580 -970 0 0 {name=M17 L=0.5 W=40 nf=4 mult=1 body=ct ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2920 -970 0 1 {name=M18 L=0.5 W=20 nf=2 mult=1 body=ct ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3220 -970 0 1 {name=M19 L=0.5 W=20 nf=2 mult=1 body=ct ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2600 -1000 2900 -1000 {lab=ct}
N 2900 -1000 3200 -1000 {lab=ct}
C {devices/lab_wire.sym} 2700 -1000 0 0 {name=l46 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 2940 -970 0 1 {name=l47 sig_type=std_logic lab=vcm}
N 3240 -970 3330 -970 {lab=vcm}
N 2900 -940 2900 -880 {lab=ap}
N 3200 -940 3200 -880 {lab=an}
C {devices/lab_pin.sym} 2900 -880 0 1 {name=l48 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 3200 -880 0 1 {name=l49 sig_type=std_logic lab=an}
T {M17: sense side, gm/Id 12} 2430 -880 0 0 0.2 0.2 {}
T {M18, M19: reference side,
half into each gain node} 2960 -860 0 0 0.2 0.2 {}
N 2600 -940 2600 -630 {lab=ncm}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2580 -600 0 0 {name=M5 L=0.5 W=16 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2560 -600 0 0 {name=l50 sig_type=std_logic lab=ct}
N 2600 -570 2600 -330 {lab=cd}
C {devices/lab_wire.sym} 2600 -450 3 0 {name=l51 sig_type=std_logic lab=cd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2620 -300 0 1 {name=M20 L=0.5 W=16 nf=4 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2600 -270 2600 0 {lab=vss}
N 2600 -760 2720 -760 {lab=ncm}
N 2720 -760 2720 -440 {lab=ncm}
N 2660 -440 3800 -440 {lab=ncm}
N 2660 -440 2660 -300 {lab=ncm}
N 2640 -300 2660 -300 {lab=ncm}
C {devices/lab_wire.sym} 2700 -760 0 0 {name=l52 sig_type=std_logic lab=ncm}
T {M5: cascode from ct gives
M20 the drain voltage of M6} 2430 -700 0 0 0.2 0.2 {}
T {M20: low-VGS diode} 2430 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2880 -300 0 0 {name=M11 L=0.5 W=8 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3180 -300 0 0 {name=M10 L=0.5 W=8 nf=2 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2840 -440 2840 -300 {lab=ncm}
N 2840 -300 2860 -300 {lab=ncm}
N 3140 -440 3140 -300 {lab=ncm}
N 3140 -300 3160 -300 {lab=ncm}
N 2900 -330 2900 -380 {lab=ap}
C {devices/lab_pin.sym} 2900 -380 0 1 {name=l53 sig_type=std_logic lab=ap}
N 3200 -330 3200 -380 {lab=an}
C {devices/lab_pin.sym} 3200 -380 0 1 {name=l54 sig_type=std_logic lab=an}
N 2900 -270 2900 0 {lab=vss}
N 3200 -270 3200 0 {lab=vss}
T {M10, M11: half of M20 each,
sink from the gain nodes} 2960 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3480 -300 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3460 -300 0 0 {name=l55 sig_type=std_logic lab=pd}
N 3500 -330 3500 -440 {lab=ncm}
N 3500 -270 3500 0 {lab=vss}
T {M21: power-down
pull-down} 3510 -180 0 0 0.2 0.2 {}
T {The loads mirror one degenerated unit whose whole current comes
from the CMFB, through an RC low-pass and a PMOS mirror. This slow
path gives the CM loop its DC gain and the whole load current as its
range. The fast path into ap and an sets the crossing.} 3700 -1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 -300 0 0 {name=R11 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l56 sig_type=std_logic lab=vss}
N 3800 -440 3800 -330 {lab=ncm}
N 3800 -270 3800 -220 {lab=ncs}
N 3800 -220 3960 -220 {lab=ncs}
C {devices/lab_wire.sym} 3950 -220 0 0 {name=l57 sig_type=std_logic lab=ncs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3860 -150 0 0 {name=C8 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
N 3860 -220 3860 -180 {lab=ncs}
N 3860 -120 3860 0 {lab=vss}
T {R11, C8: slow path
pole near 0.2 MHz} 3640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3980 -220 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 4000 -190 4000 0 {lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3980 -450 0 0 {name=M7 L=0.5 W=4 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3960 -450 0 0 {name=l58 sig_type=std_logic lab=ct}
N 4000 -420 4000 -250 {lab=cs}
C {devices/lab_wire.sym} 4000 -335 3 0 {name=l59 sig_type=std_logic lab=cs}
T {M6: quarter of M20,
10 uA at balance} 4030 -130 0 0 0.2 0.2 {}
T {M7: cascode from ct holds
the drain of M6 near ncm,
so the ratio holds} 3640 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4020 -1110 0 1 {name=MB23 L=1 W=8 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4220 -1110 0 0 {name=MB24 L=1 W=8 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4000 -1140 4000 -1200 {lab=vdd}
N 4000 -1080 4000 -480 {lab=pm}
N 4040 -1110 4200 -1110 {lab=pm}
N 4070 -1110 4070 -1050 {lab=pm}
N 4000 -1050 4070 -1050 {lab=pm}
N 4240 -1140 4240 -1200 {lab=vdd}
N 4240 -1080 4240 -530 {lab=nl}
C {devices/lab_wire.sym} 4180 -1110 0 0 {name=l60 sig_type=std_logic lab=pm}
T {MB23: PMOS diode, half unit} 3640 -1030 0 0 0.2 0.2 {}
T {MB24: sources the
load unit's current} 4270 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4260 -500 0 1 {name=MB21 L=1 W=4 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4280 -500 4310 -500 {lab=nl}
N 4310 -500 4310 -560 {lab=nl}
N 4240 -560 4310 -560 {lab=nl}
N 4240 -470 4240 -430 {lab=sr[1]}
C {devices/lab_pin.sym} 4240 -430 0 1 {name=l61 sig_type=std_logic lab=sr[1]}
T {MB21: half load unit,
10 uA at balance} 4330 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4240 -300 0 0 {name=RD[1:30] W=1.41 L=1.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4220 -300 0 0 {name=l62 sig_type=std_logic lab=vss}
N 4240 -330 4240 -370 {lab=sr[1:30]}
C {devices/lab_pin.sym} 4240 -370 0 1 {name=l63 sig_type=std_logic lab=sr[1:30]}
N 4240 -270 4240 -230 {lab=sr[2:30],vss}
C {devices/lab_pin.sym} 4240 -230 0 1 {name=l64 sig_type=std_logic lab=sr[2:30],vss}
T {RD1 to RD30: 30 load strips in series,
so M8 and M9 each carry 30 times
the current of MB21} 4330 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4560 -700 0 0 {name=MB22 L=0.15 W=0.42 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4540 -700 0 0 {name=l65 sig_type=std_logic lab=pd}
N 4580 -730 4580 -780 {lab=nl}
N 4240 -780 4580 -780 {lab=nl}
N 4580 -670 4580 0 {lab=vss}
C {devices/lab_wire.sym} 4440 -780 0 0 {name=l66 sig_type=std_logic lab=nl}
T {MB22: power-down pull-down} 4600 -640 0 0 0.2 0.2 {}
T {WIRE LOADS} -1250 100 0 0 0.4 0.4 {}
T {The replica's copy is simulated from this sheet. Its loads are taken from the drawn OTA's extraction
on the nets that it reports and from earlier estimates elsewhere.} -1000 100 0 0 0.2 0.2 {}
N -1250 0 -1250 320 {lab=vss}
N -1250 320 1250 320 {lab=vss}
C {devices/capa.sym} -1150 260 0 0 {name=Cw1 m=1 value=190f}
N -1150 200 -1150 230 {lab=ap}
N -1150 290 -1150 320 {lab=vss}
C {devices/lab_pin.sym} -1150 200 0 0 {name=l67 sig_type=std_logic lab=ap}
C {devices/capa.sym} -1050 260 0 0 {name=Cw2 m=1 value=220f}
N -1050 200 -1050 230 {lab=an}
N -1050 290 -1050 320 {lab=vss}
C {devices/lab_pin.sym} -1050 200 0 0 {name=l68 sig_type=std_logic lab=an}
C {devices/capa.sym} -950 260 0 0 {name=Cw3 m=1 value=175f}
N -950 200 -950 230 {lab=outp}
N -950 290 -950 320 {lab=vss}
C {devices/lab_pin.sym} -950 200 0 0 {name=l69 sig_type=std_logic lab=outp}
C {devices/capa.sym} -850 260 0 0 {name=Cw4 m=1 value=185f}
N -850 200 -850 230 {lab=outn}
N -850 290 -850 320 {lab=vss}
C {devices/lab_pin.sym} -850 200 0 0 {name=l70 sig_type=std_logic lab=outn}
C {devices/capa.sym} -750 260 0 0 {name=Cw5 m=1 value=150f}
N -750 200 -750 230 {lab=hp}
N -750 290 -750 320 {lab=vss}
C {devices/lab_pin.sym} -750 200 0 0 {name=l71 sig_type=std_logic lab=hp}
C {devices/capa.sym} -650 260 0 0 {name=Cw6 m=1 value=150f}
N -650 200 -650 230 {lab=hn}
N -650 290 -650 320 {lab=vss}
C {devices/lab_pin.sym} -650 200 0 0 {name=l72 sig_type=std_logic lab=hn}
C {devices/capa.sym} -550 260 0 0 {name=Cw7 m=1 value=26f}
N -550 200 -550 230 {lab=zp}
N -550 290 -550 320 {lab=vss}
C {devices/lab_pin.sym} -550 200 0 0 {name=l73 sig_type=std_logic lab=zp}
C {devices/capa.sym} -450 260 0 0 {name=Cw8 m=1 value=26f}
N -450 200 -450 230 {lab=zn}
N -450 290 -450 320 {lab=vss}
C {devices/lab_pin.sym} -450 200 0 0 {name=l74 sig_type=std_logic lab=zn}
C {devices/capa.sym} -350 260 0 0 {name=Cw9 m=1 value=3f}
N -350 200 -350 230 {lab=sp}
N -350 290 -350 320 {lab=vss}
C {devices/lab_pin.sym} -350 200 0 0 {name=l75 sig_type=std_logic lab=sp}
C {devices/capa.sym} -250 260 0 0 {name=Cw10 m=1 value=3f}
N -250 200 -250 230 {lab=sn}
N -250 290 -250 320 {lab=vss}
C {devices/lab_pin.sym} -250 200 0 0 {name=l76 sig_type=std_logic lab=sn}
C {devices/capa.sym} -150 260 0 0 {name=Cw11 m=1 value=5f}
N -150 200 -150 230 {lab=nl}
N -150 290 -150 320 {lab=vss}
C {devices/lab_pin.sym} -150 200 0 0 {name=l77 sig_type=std_logic lab=nl}
C {devices/capa.sym} -50 260 0 0 {name=Cw12 m=1 value=3f}
N -50 200 -50 230 {lab=pm}
N -50 290 -50 320 {lab=vss}
C {devices/lab_pin.sym} -50 200 0 0 {name=l78 sig_type=std_logic lab=pm}
C {devices/capa.sym} 50 260 0 0 {name=Cw13 m=1 value=2f}
N 50 200 50 230 {lab=ncs}
N 50 290 50 320 {lab=vss}
C {devices/lab_pin.sym} 50 200 0 0 {name=l79 sig_type=std_logic lab=ncs}
C {devices/capa.sym} 150 260 0 0 {name=Cw14 m=1 value=2f}
N 150 200 150 230 {lab=cs}
N 150 290 150 320 {lab=vss}
C {devices/lab_pin.sym} 150 200 0 0 {name=l80 sig_type=std_logic lab=cs}
C {devices/capa.sym} 250 260 0 0 {name=Cw15 m=1 value=2f}
N 250 200 250 230 {lab=cd}
N 250 290 250 320 {lab=vss}
C {devices/lab_pin.sym} 250 200 0 0 {name=l81 sig_type=std_logic lab=cd}
C {devices/capa.sym} 350 260 0 0 {name=Cw16 m=1 value=10f}
N 350 200 350 230 {lab=tail}
N 350 290 350 320 {lab=vss}
C {devices/lab_pin.sym} 350 200 0 0 {name=l82 sig_type=std_logic lab=tail}
C {devices/capa.sym} 450 260 0 0 {name=Cw17 m=1 value=5f}
N 450 200 450 230 {lab=cms}
N 450 290 450 320 {lab=vss}
C {devices/lab_pin.sym} 450 200 0 0 {name=l83 sig_type=std_logic lab=cms}
C {devices/capa.sym} 550 260 0 0 {name=Cw18 m=1 value=2f}
N 550 200 550 230 {lab=cmg}
N 550 290 550 320 {lab=vss}
C {devices/lab_pin.sym} 550 200 0 0 {name=l84 sig_type=std_logic lab=cmg}
C {devices/capa.sym} 650 260 0 0 {name=Cw19 m=1 value=3f}
N 650 200 650 230 {lab=ncm}
N 650 290 650 320 {lab=vss}
C {devices/lab_pin.sym} 650 200 0 0 {name=l85 sig_type=std_logic lab=ncm}
C {devices/capa.sym} 750 260 0 0 {name=Cw20 m=1 value=10f}
N 750 200 750 230 {lab=pb}
N 750 290 750 320 {lab=vss}
C {devices/lab_pin.sym} 750 200 0 0 {name=l86 sig_type=std_logic lab=pb}
C {devices/capa.sym} 850 260 0 0 {name=Cw21 m=1 value=10f}
N 850 200 850 230 {lab=nb}
N 850 290 850 320 {lab=vss}
C {devices/lab_pin.sym} 850 200 0 0 {name=l87 sig_type=std_logic lab=nb}
C {devices/capa.sym} 950 260 0 0 {name=Cw22 m=1 value=10f}
N 950 200 950 230 {lab=vbo}
N 950 290 950 320 {lab=vss}
C {devices/lab_pin.sym} 950 200 0 0 {name=l88 sig_type=std_logic lab=vbo}
C {devices/capa.sym} 1050 260 0 0 {name=Cw23 m=1 value=5f}
N 1050 200 1050 230 {lab=vbr}
N 1050 290 1050 320 {lab=vss}
C {devices/lab_pin.sym} 1050 200 0 0 {name=l89 sig_type=std_logic lab=vbr}
C {devices/capa.sym} 1150 260 0 0 {name=Cw24 m=1 value=5f}
N 1150 200 1150 230 {lab=vbd}
N 1150 290 1150 320 {lab=vss}
C {devices/lab_pin.sym} 1150 200 0 0 {name=l90 sig_type=std_logic lab=vbd}
C {devices/capa.sym} 1250 260 0 0 {name=Cw25 m=1 value=3f}
N 1250 200 1250 230 {lab=ct}
N 1250 290 1250 320 {lab=vss}
C {devices/lab_pin.sym} 1250 200 0 0 {name=l91 sig_type=std_logic lab=ct}
C {devices/ipin.sym} -3450 -400 0 0 {name=p10 lab=wake}
C {sky130_fd_pr/pfet3_01v8.sym} -3320 -460 0 0 {name=MW1 L=0.15 W=1 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -3320 -340 0 0 {name=MW2 L=0.15 W=0.42 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -3300 -490 -3300 -520 {lab=vdd}
N -3300 -520 -3700 -520 {lab=vdd}
N -3300 -310 -3300 -280 {lab=vss}
N -3300 -280 -3700 -280 {lab=vss}
N -3300 -430 -3300 -370 {lab=wakeb}
N -3340 -460 -3340 -340 {lab=wake}
N -3450 -400 -3340 -400 {lab=wake}
N -3300 -400 -3220 -400 {lab=wakeb}
C {devices/lab_pin.sym} -3220 -400 0 1 {name=l100 sig_type=std_logic lab=wakeb}
T {MW1, MW2: wake inverter} -3460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3700 -380 0 0 {name=MW3 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3720 -410 3720 -440 {lab=ncm}
N 3720 -350 3720 -220 {lab=ncs}
N 3720 -220 3800 -220 {lab=ncs}
N 3660 -380 3680 -380 {lab=wake}
C {devices/lab_pin.sym} 3660 -380 0 0 {name=l107 sig_type=std_logic lab=wake}
T {MW3: shorts R11 while the replica
wakes, so C8 settles in tens of ns
rather than several 0.8 us time constants} 3560 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} -640 -830 0 0 {name=MW4 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -300 -830 0 0 {name=MW5 L=0.15 W=2 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -620 -860 -280 -860 {lab=vbo}
N -620 -860 -620 -900 {lab=vbo}
C {devices/lab_pin.sym} -620 -900 0 1 {name=l101 sig_type=std_logic lab=vbo}
N -850 -800 -620 -800 {lab=hp}
N -620 -800 -280 -800 {lab=hp}
N -680 -830 -660 -830 {lab=wake}
C {devices/lab_pin.sym} -680 -830 0 0 {name=l102 sig_type=std_logic lab=wake}
N -340 -830 -320 -830 {lab=wakeb}
C {devices/lab_pin.sym} -340 -830 0 0 {name=l103 sig_type=std_logic lab=wakeb}
C {sky130_fd_pr/nfet3_01v8.sym} 640 -830 0 1 {name=MW6 L=0.15 W=1 nf=1 mult=1 body=vss ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -830 0 1 {name=MW7 L=0.15 W=2 nf=1 mult=1 body=vdd ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -860 280 -860 {lab=vbo}
N 620 -860 620 -900 {lab=vbo}
C {devices/lab_pin.sym} 620 -900 0 0 {name=l104 sig_type=std_logic lab=vbo}
N 850 -800 620 -800 {lab=hn}
N 620 -800 280 -800 {lab=hn}
N 680 -830 660 -830 {lab=wake}
C {devices/lab_pin.sym} 680 -830 0 1 {name=l105 sig_type=std_logic lab=wake}
N 340 -830 320 -830 {lab=wakeb}
C {devices/lab_pin.sym} 340 -830 0 1 {name=l106 sig_type=std_logic lab=wakeb}
T {MW4 to MW7: short R1 and R2 while the replica wakes. hp and hn are
kicked over vdd at power-up, so each switch is a transmission gate.} -640 -965 0 0 0.2 0.2 {}
