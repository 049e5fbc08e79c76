* POTIS constant-gm bias, gm Rs of the reference unit and every output current

.param vdd=1.8
.param step=10m
.csparam step={step}

* SUPPLY
vsup vdd 0 pwl 0 0 1u {vdd}

xdut vdd 0 ib_buf ib_ota ib_buf_q ib_ota_q ib_rep vcmo vcmb potis_bias

* LOADS
* The buffer's and the OTA's reference diodes, as in the start-up bench.
vmbuf ib_buf dbuf 0
xlbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vmbufq ib_buf_q dbufq 0
xlbufq dbufq dbufq 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vmota dota ib_ota 0
xlota dota dota vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
vmotaq dotaq ib_ota_q 0
xlotaq dotaq dotaq vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
vmrep drep ib_rep 0
xlrep drep drep vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* GM PROBES
* signoff can renumber a cell's devices (an @m probe needs --schematic), so gm of M1
* is not read with @m. Two copies of the unit sit at M1's drain voltage with their gates
* 10 mV above and below it, and gm is their current difference over 20 mV. The copies
* draw their own mismatch, so the figure holds at the corners only.
edr dcopy 0 xdut.pg 0 1
vshi ghi dcopy {step}
vslo dcopy glo {step}
vmhi dcopy dhi 0
xghi dhi ghi vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0
vmlo dcopy dlo 0
xglo dlo glo vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0

* RS PROBE
* A copy of the 34-unit string between vdd and the core's ns carries the Rs current.
ens nscopy 0 xdut.ns 0 1
vmrs rs34 nscopy 0
xr1 vdd rs1 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr2 rs1 rs2 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr3 rs2 rs3 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr4 rs3 rs4 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr5 rs4 rs5 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr6 rs5 rs6 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr7 rs6 rs7 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr8 rs7 rs8 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr9 rs8 rs9 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr10 rs9 rs10 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr11 rs10 rs11 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr12 rs11 rs12 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr13 rs12 rs13 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr14 rs13 rs14 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr15 rs14 rs15 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr16 rs15 rs16 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr17 rs16 rs17 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr18 rs17 rs18 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr19 rs18 rs19 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr20 rs19 rs20 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr21 rs20 rs21 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr22 rs21 rs22 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr23 rs22 rs23 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr24 rs23 rs24 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr25 rs24 rs25 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr26 rs25 rs26 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr27 rs26 rs27 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr28 rs27 rs28 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr29 rs28 rs29 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr30 rs29 rs30 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr31 rs30 rs31 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr32 rs31 rs32 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr33 rs32 rs33 0 sky130_fd_pr__res_high_po w=1.41 l=0.55
xr34 rs33 rs34 0 sky130_fd_pr__res_high_po w=1.41 l=0.55

.control
set num_threads=1
save vdd xdut.ns vmbuf#branch vmbufq#branch vmota#branch vmotaq#branch vmrep#branch vmhi#branch vmlo#branch vmrs#branch
tran 10n 20u

* SETTLED VALUES
meas tran ihi avg i(vmhi) from=15u to=20u
meas tran ilo avg i(vmlo) from=15u to=20u
meas tran irs avg i(vmrs) from=15u to=20u
let vacross = v(vdd) - v(xdut.ns)
meas tran vrs avg vacross from=15u to=20u
meas tran ibuf avg i(vmbuf) from=15u to=20u
meas tran ibufq avg i(vmbufq) from=15u to=20u
meas tran iota avg i(vmota) from=15u to=20u
meas tran iotaq avg i(vmotaq) from=15u to=20u
meas tran irep avg i(vmrep) from=15u to=20u

* GM RS
* A core that never started leaves gm and the Rs current near zero, and gm_rs far below
* its band.
let gm_us = 1e6 * (abs(ilo) - abs(ihi)) / (2 * step)
let rs_kohm = 1e-3 * vrs / abs(irs)
let gm_rs = 1e-3 * gm_us * rs_kohm
let icore_ua = 1e6 * abs(irs)
let ib_buf_ua = 1e6 * ibuf
let ib_buf_q_ua = 1e6 * ibufq
let ib_ota_ua = 1e6 * iota
let ib_ota_q_ua = 1e6 * iotaq
let ib_rep_ua = 1e6 * irep
print gm_rs gm_us rs_kohm icore_ua ib_buf_ua ib_buf_q_ua ib_ota_ua ib_ota_q_ua ib_rep_ua
.endc
.end
