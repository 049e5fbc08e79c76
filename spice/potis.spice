* POTIS baseband filter IP: one channel at transistor level, shared bias and calibration

.include potis_units.spice
.include potis_zx.spice
.include potis_channel.spice
.include potis_replica.spice

* Q CHANNEL BIAS LOADS
* The Q channel's buffer and OTA reference devices, the same as the I channel's, so the shared
* bias sees both channels.
.subckt potis_q_loads vdd vss ibb ibo
xmb ibb ibb rb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb vss rb vss sky130_fd_pr__res_high_po w=1 l=40.37
xmo ibo ibo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

* LOGIC LINE DRIVER
.subckt potis_line_drv a y vdd vss
xi1 a vss vss vdd vdd an sky130_fd_sc_hd__inv_1
xi2 an vss vss vdd vdd y sky130_fd_sc_hd__inv_4
.ends

* ANALOG CORE
* Everything but the search logic. Lines named l* come from the logic.
.subckt potis_core vdd vddch vss inp inn outp outn vrefp vrefn lc4 lc3 lc2 lc1 lc0 lrst lpd lstrobe lwake
+ d4 d3 d2 d1 d0 cmp
xbias vdd vss ibb ibo ibb_q ibo_q ibr vcmo vcmb potis_bias
xq vdd vss ibb_q ibo_q potis_q_loads
xch vddch vss inp inn outp outn vcmo vcmb ibb ibo d0 d1 d2 d3 d4 potis_channel
xrep vdd vss vrefp vrefn rp rn rst pd wake vcmo ibr d0 d1 d2 d3 d4 potis_replica
xcomp vdd vss strobe rp rn cmp cmpb potis_comp

* CODE AND CONTROL LINES
xd4 lc4 d4 vdd vss potis_line_drv
xd3 lc3 d3 vdd vss potis_line_drv
xd2 lc2 d2 vdd vss potis_line_drv
xd1 lc1 d1 vdd vss potis_line_drv
xd0 lc0 d0 vdd vss potis_line_drv
xdr lrst rst vdd vss potis_line_drv
xdp lpd pd vdd vss potis_line_drv
xds lstrobe strobe vdd vss potis_line_drv
xdw lwake wake vdd vss potis_line_drv

* WIRE LOADS
* Code lines run to six filter banks and two replica banks.
cwd4 d4 vss 60f
cwd3 d3 vss 60f
cwd2 d2 vss 60f
cwd1 d1 vss 60f
cwd0 d0 vss 60f
cwcmp cmp vss 5f
.ends

* TOP LEVEL
* The search runs in Icarus through d_cosim. The deck defines the model potis_sar,
* because the compiled search's path is known only there. Clock and reset enter
* through kit inverters, so the pins see a real load.
.subckt potis vdd vddch vss inp inn outp outn vrefp vrefn clk rst_n done code4 code3 code2 code1 code0
xcore vdd vddch vss inp inn outp outn vrefp vrefn lc4 lc3 lc2 lc1 lc0 lrst lpd lstrobe lwake
+ code4 code3 code2 code1 code0 cmp potis_core
xck1 clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1
xck2 clkb vss vss vdd vdd clki sky130_fd_sc_hd__inv_2
xrs1 rst_n vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1
xrs2 rstb vss vss vdd vdd rsti sky130_fd_sc_hd__inv_2
xdone ldone done vdd vss potis_line_drv
aein [clki rsti cmp] [dclk drst dcmp] potis_to_logic
asar [dclk drst dcmp] [dc4 dc3 dc2 dc1 dc0 ddone drst_rep dpd dwake dstrobe] potis_sar
aeout [dc4 dc3 dc2 dc1 dc0 ddone drst_rep dpd dwake dstrobe] [lc4 lc3 lc2 lc1 lc0 ldone lrst lpd lwake lstrobe] potis_from_logic
.model potis_to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model potis_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1f
.ends
