Drawn OTA differential loop gain in the Zx fixture by Tian's method
.param ibias=19.9u
.param cscale=1
.param ud=0 ui=0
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

* DIFFERENTIAL PROBE AT THE OUTPUT PINS, ANTIPHASE
* Each probe is a 0 V source from the pin to the network and a current into the network side.
vtp lp outp dc 0 ac {ud}
vtn ln outn dc 0 ac {-ud}
itp 0 lp dc 0 ac {ui}
itn 0 ln dc 0 ac {-ui}

* ZX, P SIDE
* The bank is held at its nominal capacitance (cscale 1), built from kit MIM units.
xc1p xp inp sky130_fd_pr__cap_mim_m3_1 W={sc1} L={sc1} MF=4 m=4
xrap ln mp vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xrbp mp inp vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xc2p mp vss sky130_fd_pr__cap_mim_m3_1 W={sc2} L={sc2} MF=4 m=4
xcfp ln xp sky130_fd_pr__cap_mim_m3_1 W={scf} L={scf} MF=8 m=8

* ZX, N SIDE
xc1n xn inn sky130_fd_pr__cap_mim_m3_1 W={sc1} L={sc1} MF=4 m=4
xran lp mn vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xrbn mn inn vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xc2n mn vss sky130_fd_pr__cap_mim_m3_1 W={sc2} L={sc2} MF=4 m=4
xcfn lp xn sky130_fd_pr__cap_mim_m3_1 W={scf} L={scf} MF=8 m=8

* X NODES: RI PAIR, PARASITIC, BUFFER OUTPUT
xrip xp xm vss sky130_fd_pr__res_high_po W=1.41 L=3.137
xrin xn xm vss sky130_fd_pr__res_high_po W=1.41 L=3.137
rxm xm xcm 100meg
vxcm xcm 0 1.08
xcxp xp vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcxn xn vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xrop xp xcm vss sky130_fd_pr__res_high_po W=0.35 L=47
xron xn xcm vss sky130_fd_pr__res_high_po W=0.35 L=47

* MIXER AND CURRENT BUFFER
* The buffer is a unity current transfer into X, because its own input impedance is far
* below the mixer's 2 kohm. X still carries the buffer's output resistance and capacitance.
iin bn bp dc 0 ac 0
rsrc bp bn 2k
csrc bp bn 2p
vbp bp 0 0
vbn bn 0 0
fbp 0 xp vbp 1
fbn 0 xn vbn 1

.control
set num_threads=1
save v(lp) v(ln) i(vtp) i(vtn)

* VOLTAGE INJECTION
alterparam ud=1
reset
ac dec 40 100k 10g
let vd1 = (v(lp) - v(ln)) / 2
let id1 = (i(vtp) - i(vtn)) / 2

* CURRENT INJECTION
alterparam ud=0
alterparam ui=1
reset
ac dec 40 100k 10g
let vd2 = (v(lp) - v(ln)) / 2
let id2 = (i(vtp) - i(vtn)) / 2

* RETURN RATIO
let td = -1 / (1 - 1 / (2 * (ac1.id1 * vd2 - ac1.vd1 * id2) + ac1.vd1 + id2))
let tddb = db(td)
let tdph = 180 / pi * cph(td)
let fd = 0
let pd = -1000
meas ac fd when tddb=0 fall=last
meas ac pd find tdph at=fd
if fd le 0
  echo "error: the differential loop gain never falls through 0 dB"
  quit 1
end
if pd lt -900
  echo "error: no phase was found at the crossover"
  quit 1
end
let dm_pm_deg = 180 + pd
let dm_fu_mhz = fd / 1e6
print dm_pm_deg dm_fu_mhz
.endc
.end
