* POTIS capacitor banks, switch time constants at code 31 and off-state corner at code 0

.param vdd=1.8

vdd vdd 0 {vdd}
vd d 0 {vdd}

* COMMON-MODE DIVIDER
* Same 4/13 string of res_high_po as the bias cell.
xr1 vdd n1 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr2 n1 n2 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr3 n2 n3 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr4 n3 n4 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr5 n4 n5 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr6 n5 n6 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr7 n6 n7 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr8 n7 n8 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr9 n8 vcmo 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr10 vcmo n10 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr11 n10 n11 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr12 n11 n12 0 sky130_fd_pr__res_high_po w=0.35 l=28
xr13 n12 0 0 sky130_fd_pr__res_high_po w=0.35 l=28

* SWITCH SOURCE LEVELS
* The buffers stand in for the OTA's inputs and outputs, which hold these levels in the
* filter and are AC grounds here.
ecm scm 0 vcmo 0 1
ecmup sup 0 vcmo 0 1
vswing scfu sup 0.2

* BANKS
* Each top plate is driven 1 V AC against its own bottom node, so the voltage on a
* unit's bottom plate is 2 pi f Ron C of that bit while 2 pi f Ron C is small.
vt1 t1 scm dc 0 ac 1
xc1 t1 scm d d d d d 0 potis_capbank_c1
vt2 t2 0 dc 0 ac 1
xc2 t2 0 d d d d d 0 potis_capbank_c2
vtf tf scm dc 0 ac 1
xcf tf scm d d d d d 0 potis_capbank_cf
vtu tu scfu dc 0 ac 1
xcfup tu scfu d d d d d 0 potis_capbank_cf
vtr tr scm dc 0 ac 1
xrep tr scm d d d d d 0 potis_capbank_rep

.control
set num_threads=1
foreach bank c1 c2 cf cfup rep
  foreach bit 0 1 2 3 4
    save v(x{$bank}.b{$bit})
  end
end

* CODE 31
ac lin 1 1meg 1meg
let ron_c_ns = 0
foreach bank c1 c2 cf cfup rep
  foreach bit 0 1 2 3 4
    let tau = 1e9 * mag(v(x{$bank}.b{$bit})) / (2 * pi * 1e6)
    echo "{$bank}_b{$bit}_ns = $&tau"
    if tau > ron_c_ns
      let ron_c_ns = tau
    end
  end
end
print ron_c_ns

* CODE 0
* An off unit still counts below the corner 1/(2 pi Roff (Cu + Cb)), which is read from
* the complex ratio at the bottom plate, H = jwRCu / (1 + jwR(Cu + Cb)).
alter vd dc=0
ac lin 1 10k 10k
let off_corner_khz = 0
foreach bank c1 c2 cf cfup rep
  foreach bit 0 1 2 3 4
    let inverse = 1 / v(x{$bank}.b{$bit})
    let corner = 10 * abs(imag(inverse)) / real(inverse)
    if corner > off_corner_khz
      let off_corner_khz = corner
    end
  end
end
print off_corner_khz
.endc
.end
