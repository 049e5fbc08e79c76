cgbuf input-referred current noise with the mixer source noiseless

.param vdd=1.8

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
rtop vdd vcmb 400k noisy=0
rbot vcmb 0 600k noisy=0
ibias 0 ibn dc 20u

* MIXER AS A NOISELESS NORTON SOURCE
iin inn inp dc 0 ac 1
rsrc inp inn 2k noisy=0
csrc inp inn 2p

xdut vdd 0 inp inn outp outn cms vcmb ibn potis_cgbuf

* LOAD: RI PAIR TO CMS AND X PARASITIC
* Ri is noiseless here so that the figure is the buffer's own.
rip outp cms 1k noisy=0
rin outn cms 1k noisy=0
cxp outp 0 1p
cxn outn 0 1p

.control
set num_threads=1
set sqrnoise
noise v(outp,outn) iin dec 20 10k 10meg 1
setplot noise2

* Every contribution, integrated, in A^2 (inoise) and V^2 (onoise).
print all

let buf_in_rms_na = 1e9*sqrt(inoise_total)
print buf_in_rms_na

* GROUPS, NA RMS
let tails = v("inoise_total.m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt")
let tails = tails + v("inoise_total.m.xdut.xm2n.msky130_fd_pr__nfet_01v8_lvt")
let tails = tails + v("inoise_total_r.xdut.xr2p.rbody") + v("inoise_total_r.xdut.xr2p.rhead")
let tails = tails + v("inoise_total_r.xdut.xr2n.rbody") + v("inoise_total_r.xdut.xr2n.rhead")
let loads = v("inoise_total.m.xdut.xm5p.msky130_fd_pr__pfet_01v8_lvt")
let loads = loads + v("inoise_total.m.xdut.xm5n.msky130_fd_pr__pfet_01v8_lvt")
let loads = loads + v("inoise_total.m.xdut.xm8p.msky130_fd_pr__pfet_01v8_lvt")
let loads = loads + v("inoise_total.m.xdut.xm8n.msky130_fd_pr__pfet_01v8_lvt")
let loads = loads + v("inoise_total_r.xdut.xr5p.rbody") + v("inoise_total_r.xdut.xr5p.rhead")
let loads = loads + v("inoise_total_r.xdut.xr5n.rbody") + v("inoise_total_r.xdut.xr5n.rhead")
let booster = v("inoise_total.m.xdut.xm3p.msky130_fd_pr__nfet_01v8_lvt")
let booster = booster + v("inoise_total.m.xdut.xm3n.msky130_fd_pr__nfet_01v8_lvt")
let booster = booster + v("inoise_total.m.xdut.xm6p.msky130_fd_pr__pfet_01v8_lvt")
let booster = booster + v("inoise_total.m.xdut.xm6n.msky130_fd_pr__pfet_01v8_lvt")
let input = v("inoise_total.m.xdut.xm1p.msky130_fd_pr__nfet_01v8_lvt")
let input = input + v("inoise_total.m.xdut.xm1n.msky130_fd_pr__nfet_01v8_lvt")
let input = input + v("inoise_total_r.xdut.xrdp.rbody") + v("inoise_total_r.xdut.xrdp.rhead")
let input = input + v("inoise_total_r.xdut.xrdn.rbody") + v("inoise_total_r.xdut.xrdn.rhead")
let flicker_n = v("inoise_total.m.xdut.xm1p.msky130_fd_pr__nfet_01v8_lvt.1overf")
let flicker_n = flicker_n + v("inoise_total.m.xdut.xm1n.msky130_fd_pr__nfet_01v8_lvt.1overf")
let flicker_n = flicker_n + v("inoise_total.m.xdut.xm2p.msky130_fd_pr__nfet_01v8_lvt.1overf")
let flicker_n = flicker_n + v("inoise_total.m.xdut.xm2n.msky130_fd_pr__nfet_01v8_lvt.1overf")
let flicker_n = flicker_n + v("inoise_total.m.xdut.xm3p.msky130_fd_pr__nfet_01v8_lvt.1overf")
let flicker_n = flicker_n + v("inoise_total.m.xdut.xm3n.msky130_fd_pr__nfet_01v8_lvt.1overf")
let flicker_p = v("inoise_total.m.xdut.xm5p.msky130_fd_pr__pfet_01v8_lvt.1overf")
let flicker_p = flicker_p + v("inoise_total.m.xdut.xm5n.msky130_fd_pr__pfet_01v8_lvt.1overf")
let flicker_p = flicker_p + v("inoise_total.m.xdut.xm6p.msky130_fd_pr__pfet_01v8_lvt.1overf")
let flicker_p = flicker_p + v("inoise_total.m.xdut.xm6n.msky130_fd_pr__pfet_01v8_lvt.1overf")
let flicker_p = flicker_p + v("inoise_total.m.xdut.xm8p.msky130_fd_pr__pfet_01v8_lvt.1overf")
let flicker_p = flicker_p + v("inoise_total.m.xdut.xm8n.msky130_fd_pr__pfet_01v8_lvt.1overf")
let buf_tails_na = 1e9*sqrt(tails)
let buf_loads_na = 1e9*sqrt(loads)
let buf_booster_na = 1e9*sqrt(booster)
let buf_input_na = 1e9*sqrt(input)
let buf_res_na = 1e9*sqrt(v("inoise_total_r.xdut.xr2p.rbody") + v("inoise_total_r.xdut.xr2p.rhead"))
let buf_rest_na = 1e9*sqrt(abs(inoise_total - tails - loads - booster - input))
let buf_flicker_nlvt_na = 1e9*sqrt(flicker_n)
let buf_flicker_plvt_na = 1e9*sqrt(flicker_p)
print buf_tails_na buf_loads_na buf_booster_na buf_input_na buf_rest_na buf_res_na
print buf_flicker_nlvt_na buf_flicker_plvt_na
.endc
.end
