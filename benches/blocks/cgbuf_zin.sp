cgbuf input impedance and current gain, differential drive

.param vdd=1.8

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
rtop vdd vcmb 400k
rbot vcmb 0 600k
ibias 0 ibn dc 20u

* INPUT, FLOATING CURRENT INTO INP AND OUT OF INN
iin inn inp dc 0 ac 1
rpar inp inn 1meg

xdut vdd 0 inp inn outp outn cms vcmb ibn potis_cgbuf

* LOAD: RI PAIR TO CMS AND X PARASITIC
vsp outp xp dc 0
vsn outn xn dc 0
xrip xp cms 0 sky130_fd_pr__res_high_po w=1.41 l=2.27
xrin xn cms 0 sky130_fd_pr__res_high_po w=1.41 l=2.27
cxp xp 0 1p
cxn xn 0 1p

.control
set num_threads=1
save inp inn xdut.g1p vsp#branch vdd#branch
op
let cgbuf_idd_ma = -1000*i(vdd)
print cgbuf_idd_ma

ac dec 50 10k 1g
let zin = mag(v(inp)-v(inn))/2
let gain = db(i(vsp))
let boost = mag(v(xdut.g1p)/v(inp))
meas ac zin_lf_ohm find zin at=100k
meas ac zin_peak_ohm max zin from=100k to=100meg
meas ac zin_peak_1g_ohm max zin from=100k to=1g

meas ac buf_gain_db find gain at=100k
meas ac buf_gain_10m_db find gain at=10meg
meas ac buf_boost_gain find boost at=100k
print zin_lf_ohm zin_peak_ohm zin_peak_1g_ohm buf_gain_db buf_gain_10m_db buf_boost_gain
.endc
.end
