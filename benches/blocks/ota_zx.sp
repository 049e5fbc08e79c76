OTA in the Zx fixture, transimpedance at X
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

* MIXER AND CURRENT BUFFER
* The buffer is a unity current transfer into X, because its own input impedance is far
* below the mixer's 2 kohm; X still carries the buffer's output resistance and capacitance.
iin bn bp dc 0 ac 1
rsrc bp bn 2k
csrc bp bn 2p
vbp bp 0 0
vbn bn 0 0
fbp 0 xp vbp 1
fbn 0 xn vbn 1

.control
set num_threads=1
save v(xp) v(xn)
ac dec 40 10k 200meg
let zlf = 0
let z50 = 0
let f3 = 0
let zt = mag(v(xp) - v(xn))
let ztdb = db(zt)
meas ac zlf find ztdb at=100k
meas ac z50 find ztdb at=50meg
let lim = zlf - 3
meas ac f3 when ztdb=lim fall=1
if (zlf eq 0) or (f3 eq 0)
  echo "error: a measure found nothing"
  quit 1
end
let zx_zt_dbohm = zlf
let zx_f3db_mhz = f3 / 1e6
let zx_rej50_db = zlf - z50
print zx_zt_dbohm zx_f3db_mhz zx_rej50_db
.endc
.end
