* POTIS bias start-up from a supply ramp, settling of every output current

.param vdd=1.8
.param ramp=1u

* SUPPLY RAMP
vsup vdd 0 pwl 0 0 {ramp} {vdd}

xdut vdd 0 ib_buf ib_ota ib_buf_q ib_ota_q ib_rep vcmo vcmb potis_bias

* LOADS
* Same reference diodes as the operating-point bench.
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

.tran 5n {ramp + 20u}

.control
set num_threads=1
save vdd xdut.xs vmbuf#branch vmbufq#branch vmota#branch vmotaq#branch vmrep#branch
run
wrdata startup.txt v(vdd) i(vmbuf) i(vmbufq) i(vmota) i(vmotaq) i(vmrep)

let tend = time[length(time) - 1]
let tlate = tend - 2u
let vend = v(vdd)[length(time) - 1]
let v90 = 0.9 * vend
meas tran t90 when v(vdd)=$&v90 rise=1

* FINAL CURRENTS AND LAST ENTRY INTO THE 5% BAND
* Each current must first pass 8 uA, so a core that never starts leaves that measure
* empty and voids the run instead of printing a settling time.
let worst = 0
foreach out vmbuf vmbufq vmota vmotaq vmrep
  unlet ion ifinal tsettle
  let iout = abs(i($out))
  meas tran ion when iout=8u rise=1
  meas tran ifinal avg iout from=$&tlate to=$&tend
  let band = abs(iout - ifinal) - 0.05 * ifinal
  meas tran tsettle when band=0 fall=last from=$&ion
  let late = tsettle - t90
  if late > worst
    let worst = late
  end
end

* SECOND REFERENCE
* Its current reaches no output at tt, so its node xs is watched instead. A reference left
* at zero current never crosses 0.2 V, and the failed measure voids the run.
meas tran tref when v(xdut.xs)=0.2 rise=1
meas tran vxs avg v(xdut.xs) from=$&tlate to=$&tend
let xref_on_us = 1e6 * tref
let xref_vs_v = vxs

let settle_us = 1e6 * worst
print settle_us xref_on_us xref_vs_v
.endc
.end
