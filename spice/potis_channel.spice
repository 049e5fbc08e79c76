* POTIS one baseband channel: buffer, Ri pair and Zx

.subckt potis_channel vdd vss inp inn outp outn vcmo vcmb ibb ibo d0 d1 d2 d3 d4
xbuf vdd vss inp inn outp outn cms vcmb ibb potis_cgbuf
xrip outp cms vss potis_ri_res
xrin outn cms vss potis_ri_res
xzx vdd vss outp outn vcmo ibo vss d0 d1 d2 d3 d4 potis_zx

* WIRE LOADS
* The X nodes run from the buffer to Ri and three banks.
cwxp outp vss 60f
cwxn outn vss 60f
cwcms cms vss 10f
cwinp inp vss 50f
cwinn inn vss 50f
.ends
