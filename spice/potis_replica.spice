* POTIS replica RC integrator for the corner calibration

* RREP, 109 UNITS
* 25.1 R sets Rrep Crep to four clock periods, and 109 units instead of 100.5 is the
* predistortion that lands the calibrated filter at 10 MHz at tt.
.subckt potis_rep_res13 a b vss
xu1 a n1 vss potis_unit_res
xu2 n1 n2 vss potis_unit_res
xu3 n2 n3 vss potis_unit_res
xu4 n3 n4 vss potis_unit_res
xu5 n4 n5 vss potis_unit_res
xu6 n5 n6 vss potis_unit_res
xu7 n6 n7 vss potis_unit_res
xu8 n7 n8 vss potis_unit_res
xu9 n8 n9 vss potis_unit_res
xu10 n9 n10 vss potis_unit_res
xu11 n10 n11 vss potis_unit_res
xu12 n11 n12 vss potis_unit_res
xu13 n12 b vss potis_unit_res
.ends

.subckt potis_rep_res a b vss
xs1 a n1 vss potis_rep_res13
xs2 n1 n2 vss potis_rep_res13
xs3 n2 n3 vss potis_rep_res13
xs4 n3 n4 vss potis_rep_res13
xs5 n4 n5 vss potis_rep_res13
xs6 n5 n6 vss potis_rep_res13
xs7 n6 n7 vss potis_rep_res13
xs8 n7 n8 vss potis_rep_res13
xu1 n8 n9 vss potis_unit_res
xu2 n9 n10 vss potis_unit_res
xu3 n10 n11 vss potis_unit_res
xu4 n11 n12 vss potis_unit_res
xu5 n12 b vss potis_unit_res
.ends

* TRANSMISSION GATE
.subckt potis_rep_tg a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

.subckt potis_replica vdd vss vrefp vrefn outp outn rst pd wake vcm ib d0 d1 d2 d3 d4
xamp vdd vss aip ain outp outn vcm ib pd wake potis_ota_rep

* INTEGRATOR
* Bank A runs from the inverting input to outp, bank B from the other input to outn.
* Their bottom plates sit on the input side, where the swing is small.
xra vrefp aip vss potis_rep_res
xrb vrefn ain vss potis_rep_res
xcapa coa cia d0 d1 d2 d3 d4 vss potis_capbank_rep
xcapb cob cib d0 d1 d2 d3 d4 vss potis_capbank_rep

* CONTROL
xinv rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1

* INTEGRATE SWITCHES
xsia cia rstb ain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsib cib rstb aip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsoa coa outp rstb rst vdd vss potis_rep_tg
xsob cob outn rstb rst vdd vss potis_rep_tg

* PRECHARGE
* Each bank's bottom plate stays on its OTA input in reset too, and its top plate takes a
* reference, so the bank stores the reference less the input level and the OTA's offset
* cancels when integration starts. The bottom plates never touch vcm: a code change in
* reset would dump the banks' charge into the shared vcmo and pull every OTA's common mode.
xpia cia rst ain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpib cib rst aip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoa coa vrefn rst rstb vdd vss potis_rep_tg
xpob cob vrefp rst rstb vdd vss potis_rep_tg

* FOLLOWER DURING RESET
xfa outp rst ain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb outn rst aip vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cwaip aip vss 20f
cwain ain vss 20f
cwoutp outp vss 30f
cwoutn outn vss 30f
.ends
