* POTIS whole chain: power-up, calibration, then an in-band tone beside a 50 MHz blocker

.include ../spice/potis.spice
.model potis_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]
.param vdd=1.8

* SUPPLIES
* The channel has its own pin, so its current counts once for I and once for Q.
vdd vdd 0 pwl 0 0 1u {vdd}
vddch vddch 0 pwl 0 0 1u {vdd}

* CLOCK AND RESET
* rst_n is released 5 us after the supply reaches 90%, the minimum that the datasheet asks.
vclk clks 0 pulse 0 {vdd} 50n 1n 1n 49n 100n
rclk clks clk 50
vrst rsts 0 pwl 0 0 5.9u 0 5.901u {vdd}
rrst rsts rst_n 50

* REFERENCE
vrefp vrefps 0 {0.306*vdd+0.2}
vrefn vrefns 0 {0.306*vdd-0.2}
rrefp vrefps vrefp 50
rrefn vrefns vrefn 50

* MIXER
* Norton source of 2 kohm and 2 pF: a 10 uA tone at 1 MHz and a 50 uA blocker at 50 MHz.
iin inn inp dc 0 sin(0 10u 1meg 0 0 0) 
iblk inn inp dc 0 sin(0 50u 50meg 0 0 0)
rmix inp inn 2k
cmix inp inn 2p

xdut vdd vddch 0 inp inn outp outn vrefp vrefn clk rst_n done code4 code3 code2 code1 code0 potis

.control
set num_threads=1
save v(outp) v(outn) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd) i(vddch)
tran 0.5n 15u 0 0.5n
meas tran t_done when v(done)=0.9 rise=1
let vd = v(outp) - v(outn)
let ich = -i(vddch)
let ishared = -i(vdd)
wrdata chain.txt vd ich ishared v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
