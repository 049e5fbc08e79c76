bias output currents across the load voltage range

.param vdd=1.8

vsup vdd 0 {vdd}
xdut vdd 0 ib_buf ib_ota ib_buf_q ib_ota_q ib_rep vcmo vcmb potis_bias

* FORCED OUTPUTS
* Sourced outputs swept over 0.4 to 0.9 V (diode VGS plus the buffer's degeneration),
* sunk outputs over 0.5 to 0.9 V below vdd (OTA diode VSG plus its power-down switch).
vbuf pbuf 0 0.6
vmbuf ib_buf pbuf 0
vmbufq ib_buf_q pbuf 0
vsg vdd pota 0.7
vmota pota ib_ota 0
vmotaq pota ib_ota_q 0
vmrep pota ib_rep 0

.control
set num_threads=1
save vmbuf#branch vmota#branch

dc vbuf 0.4 0.9 0.01
let ibuf = i(vmbuf)
meas dc ibuf_mid find ibuf at=0.6
meas dc ibuf_max max ibuf
meas dc ibuf_min min ibuf
let buf_swing_pct = 100 * (ibuf_max - ibuf_min) / ibuf_mid
print buf_swing_pct

dc vsg 0.5 0.9 0.01
let iota = i(vmota)
meas dc iota_mid find iota at=0.7
meas dc iota_max max iota
meas dc iota_min min iota
let ota_swing_pct = 100 * (iota_max - iota_min) / iota_mid
print ota_swing_pct
.endc
.end
