OTA open-loop gain, output transconductance and input capacitance
.param ibias=19.9u
.param rshort=1e12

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
xdut vdd vss pinp pinn outp outn vcm ibp pd potis_ota
vsip inp pinp 0
vsin inn pinn 0

* INPUT DRIVE AND DC LOOP
* The outputs set the input DC through 1 Gohm, crossed for negative feedback; 1 F passes the
* 50 ohm differential source from 1 Hz up, so every reading above 100 Hz is open loop.
vip sigp 0 dc 0 ac 0.5
vin sign 0 dc 0 ac -0.5
rsp sigp sigpr 25
rsn sign signr 25
cip sigpr inp 1
cin signr inn 1
rfp outn inp 1g
rfn outp inn 1g

* T-NETWORK LOAD, FAR END AT THE INPUT COMMON MODE
vfar far 0 {0.306*vdd}
xrap outn mp vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xrbp mp far vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xc2p mp vss sky130_fd_pr__cap_mim_m3_1 W=35.9 L=35.9 MF=4 m=4
xran outp mn vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xrbn mn far vss sky130_fd_pr__res_high_po W=1.41 L=5.438
xc2n mn vss sky130_fd_pr__cap_mim_m3_1 W=35.9 L=35.9 MF=4 m=4

* AC SHORT OF THE OUTPUTS, CLOSED ONLY FOR THE TRANSCONDUCTANCE RUN
vshp outp shp 0
vshn outn shn 0
rshp shp hp {rshort}
rshn shn hn {rshort}
cshp hp 0 1
cshn hn 0 1

.control
set num_threads=1
save v(outp) v(outn) v(pinp) v(pinn) i(vsip) i(vsup) v(xdut.ap) i(vshp)
op
let ota_idd_ma = -i(vsup) * 1000
print ota_idd_ma

* GBW is read as gain times frequency at 10 MHz, between the dominant and the output pole.
ac dec 20 100 5g
let gain = (v(outp) - v(outn)) / (v(pinp) - v(pinn))
let gdb = db(gain)
let cin = imag(i(vsip) / v(pinp)) / (2 * pi * frequency)
let glf = 0
let g10 = 0
let ugf = 0
let c50 = 0
let g50 = 0
meas ac glf find gdb at=1k
meas ac g10 find gdb at=10meg
meas ac ugf when gdb=0 fall=1
meas ac c50 find cin at=50meg
meas ac g50 find gdb at=50meg
if (glf eq 0) or (g10 eq 0) or (ugf eq 0) or (c50 eq 0) or (g50 eq 0)
  echo "error: a measure found nothing"
  quit 1
end
let ota_gain_db = glf
let ota_gbw_mhz = 10 ^ (g10 / 20) * 10
let ota_ugf_mhz = ugf / 1e6
let ota_cin_pf = c50 * 1e12
let ota_g50_db = g50
print ota_gain_db ota_gbw_mhz ota_ugf_mhz ota_cin_pf ota_g50_db

alterparam rshort=1e-3
reset
ac lin 3 9meg 11meg
let gmp = mag(i(vshp) / v(xdut.ap))
let gmo = 0
meas ac gmo find gmp at=10meg

if gmo eq 0
  echo "error: a measure found nothing"
  quit 1
end
let ota_gm_out_ms = gmo * 1000
print ota_gm_out_ms
.endc
.end
