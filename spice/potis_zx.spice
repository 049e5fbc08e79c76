* POTIS synthesized impedance Zx across the filter nodes

.subckt potis_zx vdd vss xp xn vcm ib pd d0 d1 d2 d3 d4
xamp vdd vss aip ain aop aon vcm ib pd potis_ota

* P SIDE
xc1p xp aip d0 d1 d2 d3 d4 vss potis_capbank_c1
xrtp1 aon mp vss potis_t_res
xrtp2 mp aip vss potis_t_res
xc2p mp vss d0 d1 d2 d3 d4 vss potis_capbank_c2
xcfp xp aon d0 d1 d2 d3 d4 vss potis_capbank_cf

* N SIDE
xc1n xn ain d0 d1 d2 d3 d4 vss potis_capbank_c1
xrtn1 aop mn vss potis_t_res
xrtn2 mn ain vss potis_t_res
xc2n mn vss d0 d1 d2 d3 d4 vss potis_capbank_c2
xcfn xn aop d0 d1 d2 d3 d4 vss potis_capbank_cf

* WIRE LOADS
cwaip aip vss 20f
cwain ain vss 20f
cwaop aop vss 40f
cwaon aon vss 40f
cwmp mp vss 15f
cwmn mn vss 15f
.ends
