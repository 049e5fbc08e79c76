* POTIS output common mode of the filter OTA and the replica OTA, from a supply ramp and from both rails

.include ../spice/potis.spice
.param vdd=1.8
.param start=0 hold=0

* SUPPLIES
* start = 0 ramps both supplies from zero, start = 1 has them on from the first step.
vdd vdd 0 pwl 0 {start*vdd} 1u {vdd}
vddch vddch 0 pwl 0 {start*vdd} 1u {vdd}

* REFERENCES
vrefp vrefps 0 {0.306*vdd+0.2}
vrefn vrefns 0 {0.306*vdd-0.2}
rrefp vrefps vrefp 50
rrefn vrefns vrefn 50

* MIXER
iin inn inp dc 0
rmix inp inn 2k
cmix inp inn 2p

* LOGIC
* Code 16, the replica powered and held in reset until 8 us, then integrating.
vlc4 lc4 0 {vdd}
vlc3 lc3 0 0
vlc2 lc2 0 0
vlc1 lc1 0 0
vlc0 lc0 0 0
vlrst lrst 0 pwl 0 {vdd} 8u {vdd} 8.001u 0
vlpd lpd 0 0
vlstrobe lstrobe 0 0
vlwake lwake 0 0

xcore vdd vddch 0 inp inn outp outn vrefp vrefn lc4 lc3 lc2 lc1 lc0 lrst lpd lstrobe lwake d4 d3 d2 d1 d0 cmp potis_core

* OUTPUTS HELD AT THE START
* Without uic the operating point holds these nodes, and the transient lets them go.
.ic v(xcore.xch.xzx.aop)={hold*vdd} v(xcore.xch.xzx.aon)={hold*vdd} v(xcore.rp)={hold*vdd} v(xcore.rn)={hold*vdd}

.control
set num_threads=1
save xcore.xch.xzx.aop xcore.xch.xzx.aon xcore.rp xcore.rn xcore.vcmo
let worst_filter = 0
let worst_rep = 0

* STARTS: SUPPLY RAMP, OUTPUTS AT VSS, OUTPUTS AT VDD
foreach case 0 1 2
  if $case = 0
    alterparam start=0
    alterparam hold=0
  end
  if $case = 1
    alterparam start=1
    alterparam hold=0
  end
  if $case = 2
    alterparam start=1
    alterparam hold=1
  end
  reset
  tran 2n 8.4u

  * A measure that finds nothing leaves its vector undefined after destroy, and the
  * comparisons below then stop the run with an error.
  let cm_filter = (v(xcore.xch.xzx.aop) + v(xcore.xch.xzx.aon)) / 2 - v(xcore.vcmo)
  let cm_rep = (v(xcore.rp) + v(xcore.rn)) / 2 - v(xcore.vcmo)
  meas tran start_filter_err avg cm_filter from=7.5u to=8u
  meas tran start_reset_err avg cm_rep from=7.5u to=8u
  meas tran start_integrate_err find cm_rep at=8.4u
  if abs(start_filter_err) > worst_filter
    let worst_filter = abs(start_filter_err)
  end
  if abs(start_reset_err) > worst_rep
    let worst_rep = abs(start_reset_err)
  end
  if abs(start_integrate_err) > worst_rep
    let worst_rep = abs(start_integrate_err)
  end
  destroy all
end

let filter_cm_err_mv = worst_filter * 1000
let rep_cm_err_mv = worst_rep * 1000
print filter_cm_err_mv rep_cm_err_mv
.endc
.end
