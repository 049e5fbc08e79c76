bias operating point with the buffer and OTA reference diodes as loads

.param vdd=1.8

* SUPPLY
* The supply comes up in 1 us and the figures are averaged after 15 us, so a start-up
* failure shows here too.
vsup vdd 0 pwl 0 0 1u {vdd}
vpin vdd vddb 0

xdut vddb 0 ib_buf ib_ota ib_buf_q ib_ota_q ib_rep vcmo vcmb potis_bias

* BUFFER REFERENCE DIODES
* nfet_01v8_lvt W 4 L 1, the buffer's own reference device
vmbuf ib_buf dbuf 0
xlbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vmbufq ib_buf_q dbufq 0
xlbufq dbufq dbufq 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* OTA REFERENCE DIODES
* pfet_01v8_lvt W 8 L 0.5, the OTA's own mirror unit
vmota dota ib_ota 0
xlota dota dota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
vmotaq dotaq ib_ota_q 0
xlotaq dotaq dotaq vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
vmrep drep ib_rep 0
xlrep drep drep vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

.control
set num_threads=1
save v(xdut.su) @m.xdut.xminj.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmpull.msky130_fd_pr__pfet_01v8[id]
save vcmo vcmb vmbuf#branch vmbufq#branch vmota#branch vmotaq#branch vmrep#branch vpin#branch vsup#branch
tran 10n 20u

meas tran ib_buf avg i(vmbuf) from=15u to=20u
meas tran ib_buf_q avg i(vmbufq) from=15u to=20u
meas tran ib_ota avg i(vmota) from=15u to=20u
meas tran ib_ota_q avg i(vmotaq) from=15u to=20u
meas tran ib_rep avg i(vmrep) from=15u to=20u
meas tran vcmo_v avg v(vcmo) from=15u to=20u
meas tran vcmb_v avg v(vcmb) from=15u to=20u
meas tran ipin avg i(vpin) from=15u to=20u
meas tran isup avg i(vsup) from=15u to=20u

* START-UP LEG ONCE RUNNING
meas tran inject avg @m.xdut.xminj.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
meas tran ipull avg @m.xdut.xmpull.msky130_fd_pr__pfet_01v8[id] from=15u to=20u
meas tran vsu avg v(xdut.su) from=15u to=20u

let ib_buf_ua = 1e6 * ib_buf
let ib_buf_q_ua = 1e6 * ib_buf_q
let ib_ota_ua = 1e6 * ib_ota
let ib_ota_q_ua = 1e6 * ib_ota_q
let ib_rep_ua = 1e6 * ib_rep
let bias_idd_ma = 1e3 * ipin
let bias_supply_ma = -1e3 * isup
let inject_fa = 1e15 * inject
let pullup_ua = 1e6 * abs(ipull)
print ib_buf_ua ib_buf_q_ua ib_ota_ua ib_ota_q_ua ib_rep_ua vcmo_v vcmb_v bias_idd_ma bias_supply_ma inject_fa pullup_ua vsu
.endc
.end
