* POTIS input impedance of the IP alone at code 16

.include ../spice/potis.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vddch vddch 0 {vdd}
vrefp vrefp 0 {0.306*vdd+0.2}
vrefn vrefn 0 {0.306*vdd-0.2}

* LOGIC AS LEFT AFTER DONE, CODE 16
vlc4 lc4 0 {vdd}
vlc3 lc3 0 0
vlc2 lc2 0 0
vlc1 lc1 0 0
vlc0 lc0 0 0
vlrst lrst 0 {vdd}
vlpd lpd 0 {vdd}
vlstrobe lstrobe 0 0
vlwake lwake 0 0

* DRIVE
* A differential test current with 1 Mohm across it, so the drive does not load the input.
iin inn inp dc 0 ac 1
rdrive inp inn 1meg

xcore vdd vddch 0 inp inn outp outn vrefp vrefn lc4 lc3 lc2 lc1 lc0 lrst lpd lstrobe lwake d4 d3 d2 d1 d0 cmp potis_core

.control
set num_threads=1
save v(inp) v(inn)
ac dec 40 10k 1g
let zin = mag(v(inp) - v(inn)) / 2
wrdata zin.txt zin
meas ac zin_lf_ohm find zin at=100k
meas ac zin_peak_ohm max zin from=100k to=100meg
meas ac zin_peak_1g_ohm max zin from=100k to=1g

* DIFFERENTIAL READING
* The rows judge half the differential impedance, one side's share as in the thesis.
* The full differential impedance is printed beside it.
let zin_diff = 2 * zin
meas ac zin_diff_lf_ohm find zin_diff at=100k
meas ac zin_diff_peak_ohm max zin_diff from=100k to=100meg
.endc
.end
