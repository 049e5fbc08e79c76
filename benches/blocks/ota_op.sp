OTA operating point in the Zx fixture, saturation margins
.param ibias=19.9u
.param cscale=1
.param ca=2.0e-3 cp=1.5e-4
.func side(c, n) {(-4*cp + sqrt(16*cp*cp + 4*ca*c/n)) / (2*ca)}
.param sc2={side(10.4*cscale, 4)} sc1={side(6.6*cscale, 4)} scf={side(25.3*cscale, 8)}

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vgnd vss 0 0
ibias ibp vss {ibias}
rbias ibp vss 10meg
xrt vdd vcm vss sky130_fd_pr__res_high_po W=0.35 L={0.694*200}
xrb vcm vss vss sky130_fd_pr__res_high_po W=0.35 L={0.306*200}
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
vpd pd 0 0

* OTA
xdut vdd vss inp inn outp outn vcm ibp pd potis_ota

* ZX, P SIDE
xc1p xp inp sky130_fd_pr__cap_mim_m3_1 W={sc1} L={sc1} MF=4 m=4
xrap outn mp vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xrbp mp inp vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xc2p mp vss sky130_fd_pr__cap_mim_m3_1 W={sc2} L={sc2} MF=4 m=4
xcfp outn xp sky130_fd_pr__cap_mim_m3_1 W={scf} L={scf} MF=8 m=8

* ZX, N SIDE
xc1n xn inn sky130_fd_pr__cap_mim_m3_1 W={sc1} L={sc1} MF=4 m=4
xran outp mn vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xrbn mn inn vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xc2n mn vss sky130_fd_pr__cap_mim_m3_1 W={sc2} L={sc2} MF=4 m=4
xcfn outp xn sky130_fd_pr__cap_mim_m3_1 W={scf} L={scf} MF=8 m=8

* X NODES: RI PAIR, PARASITIC, BUFFER OUTPUT
xrip xp xm vss sky130_fd_pr__res_high_po W=1.41 L=3.137
xrin xn xm vss sky130_fd_pr__res_high_po W=1.41 L=3.137
rxm xm xcm 100meg
vxcm xcm 0 1.08
xcxp xp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcxn xn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xrop xp xcm vss sky130_fd_pr__res_high_po W=0.35 L=47
xron xn xcm vss sky130_fd_pr__res_high_po W=0.35 L=47


.control
set num_threads=1
op
let op_vout_cm_v = (v(outp) + v(outn)) / 2
let op_vin_cm_v = (v(inp) + v(inn)) / 2
* the T-networks tie each input to the opposite output at DC, so this is the input offset
let op_vos_mv = (v(outp) - v(outn)) * 1000
* margin is |vds| - |vdsat| on every device of the signal path, the CMFB, its slow path and the output reference sink
let margin_m1 = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_m2 = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_m3 = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_m8 = abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m9 = abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m10 = abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m11 = abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m12 = abs(@m.xdut.xm12.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m13 = abs(@m.xdut.xm13.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm13.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m14 = abs(@m.xdut.xm14.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm14.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m15 = abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[vdsat])
let margin_m16 = abs(@m.xdut.xm16.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm16.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_m17 = abs(@m.xdut.xm17.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm17.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_m18 = abs(@m.xdut.xm18.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm18.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_m19 = abs(@m.xdut.xm19.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm19.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_m20 = abs(@m.xdut.xm20.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm20.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m5 = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m6 = abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m7 = abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_mb9 = abs(@m.xdut.xmb9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb9.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mb21 = abs(@m.xdut.xmb21.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmb21.msky130_fd_pr__nfet_01v8[vdsat])
let op_tail_headroom_v = margin_m1
let margins = vector(21)
let margins[0] = margin_m1
let margins[1] = margin_m2
let margins[2] = margin_m3
let margins[3] = margin_m8
let margins[4] = margin_m9
let margins[5] = margin_m10
let margins[6] = margin_m11
let margins[7] = margin_m12
let margins[8] = margin_m13
let margins[9] = margin_m14
let margins[10] = margin_m15
let margins[11] = margin_m16
let margins[12] = margin_m17
let margins[13] = margin_m18
let margins[14] = margin_m19
let margins[15] = margin_m20
let margins[16] = margin_m5
let margins[17] = margin_m6
let margins[18] = margin_m7
let margins[19] = margin_mb9
let margins[20] = margin_mb21
let op_min_margin_v = vecmin(margins)
let op_iout_ma = abs(@m.xdut.xm14.msky130_fd_pr__pfet_01v8[id]) * 1000
print margin_m1 margin_m2 margin_m3 margin_m8 margin_m9 margin_m10 margin_m11 margin_m12 margin_m13 margin_m14 margin_m15 margin_m16 margin_m17 margin_m18 margin_m19 margin_m20 margin_m5 margin_m6 margin_m7 margin_mb9 margin_mb21
print op_vout_cm_v op_vin_cm_v op_tail_headroom_v op_min_margin_v op_vos_mv op_iout_ma
.endc
.end
