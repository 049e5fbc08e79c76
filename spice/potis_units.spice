* POTIS resistor arrays from one res_high_po unit

* RESISTOR UNIT
* W 1.41 L 0.55, about 405 ohm at tt with most of it in the contact heads, so that
* Ri, R and Rrep track each other and the untrimmed Zt stays inside its window.
.subckt potis_unit_res a b vss
xr a b vss sky130_fd_pr__res_high_po w=1.41 l=0.55
.ends

* RI, 2.5 UNITS
* Two in series and a parallel pair: 1.01 kohm at tt, Zt of 66.1 dBohm.
.subckt potis_ri_res a b vss
xu1 a n1 vss potis_unit_res
xu2 n1 n2 vss potis_unit_res
xu3 n2 b vss potis_unit_res
xu4 n2 b vss potis_unit_res
.ends

* R OF THE T-NETWORK, 4 UNITS
* R/Ri = 1.6 sets a1 = 0.62 and a2 = 2.58.
.subckt potis_t_res a b vss
xu1 a n1 vss potis_unit_res
xu2 n1 n2 vss potis_unit_res
xu3 n2 n3 vss potis_unit_res
xu4 n3 b vss potis_unit_res
.ends
