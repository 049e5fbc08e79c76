Drawn OTA differential loop gain in the filter's Zx network, by Tian's method

* The OTA is the only drawn cell, and signoff hands it in extracted. The bias, the buffer
* and the banks are their schematic netlists, uncommented by make under build/bench, and
* the Zx network is potis_zx written out with the probe at the OTA's output pins.
.include ../spice/potis.spice
.include ../build/bench/potis_bias.spice
.include ../build/bench/potis_cgbuf.spice
.include ../build/bench/potis_capbank_c1.spice
.include ../build/bench/potis_capbank_c2.spice
.include ../build/bench/potis_capbank_cf.spice
.param vdd=1.8
.param ud=0 ui=0

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 ibb ibo ibb_q ibo_q ibr vcmo vcmb potis_bias
xq vdd 0 ibb_q ibo_q potis_q_loads

* CODE 16
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* MIXER, NO DRIVE
iin inn inp dc 0 ac 0
rmix inp inn 2k
cmix inp inn 2p

* BUFFER AND RI
xbuf vdd 0 inp inn xp xn cms vcmb ibb potis_cgbuf
xrip xp cms 0 potis_ri_res
xrin xn cms 0 potis_ri_res
cwxp xp 0 60f
cwxn xn 0 60f
cwcms cms 0 10f

* OTA AND DIFFERENTIAL PROBE
* Each probe is a 0 V source from the pin to the network and a current into the network side.
xdut vdd 0 aip ain outp outn vcmo ibo 0 potis_ota
vtp aop outp dc 0 ac {ud}
vtn aon outn dc 0 ac {-ud}
itp 0 aop dc 0 ac {ui}
itn 0 aon dc 0 ac {-ui}

* ZX NETWORK
xc1p xp aip d0 d1 d2 d3 d4 0 potis_capbank_c1
xrtp1 aon mp 0 potis_t_res
xrtp2 mp aip 0 potis_t_res
xc2p mp 0 d0 d1 d2 d3 d4 0 potis_capbank_c2
xcfp xp aon d0 d1 d2 d3 d4 0 potis_capbank_cf
xc1n xn ain d0 d1 d2 d3 d4 0 potis_capbank_c1
xrtn1 aop mn 0 potis_t_res
xrtn2 mn ain 0 potis_t_res
xc2n mn 0 d0 d1 d2 d3 d4 0 potis_capbank_c2
xcfn xn aop d0 d1 d2 d3 d4 0 potis_capbank_cf
cwaip aip 0 20f
cwain ain 0 20f
cwaop aop 0 40f
cwaon aon 0 40f
cwmp mp 0 15f
cwmn mn 0 15f

.control
set num_threads=1
save v(aop) v(aon) i(vtp) i(vtn)

* VOLTAGE INJECTION
alterparam ud=1
reset
ac dec 40 100k 10g
let vd1 = (v(aop) - v(aon)) / 2
let id1 = (i(vtp) - i(vtn)) / 2

* CURRENT INJECTION
alterparam ud=0
alterparam ui=1
reset
ac dec 40 100k 10g
let vd2 = (v(aop) - v(aon)) / 2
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
