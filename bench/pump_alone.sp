Pump UP/DN mismatch on the pump alone

* Supply and bias
VDD vdda 0 {vdd}
IBIAS vdda ibias 10u

* Steering gates at static rail levels, as the CMOS drivers give at DC
.param upon=1
VGUO guo 0 {vdd*(1-upon)}
VGUD gud 0 {vdd*upon}
VGDO gdo 0 {vdd*(1-upon)}
VGDD gdd 0 {vdd*upon}

* Output and DUMP held by one bench source, each behind its own ammeter
* DUMP sits exactly at the output voltage, as the follower holds it, so the
* figure belongs to the pump alone.
VCP held 0 0.35
VOUT held cp_out 0
VDUMP held dump 0

* Normal mode, test pin on its pad
VTM tm_meas 0 0
CTEST_PAD test 0 1p
RTEST_PAD test 0 10meg

* Bias loop closed at the top-level wire
xpump vdda 0 ibias 0 tm_meas guo gud gdo gdd su sd cp_out test dump vbp vbp vbn pump

.save v(cp_out) i(vout)

.control
* UP alone on
dc vcp 0.3 0.4 0.005
let i_up = -i(vout)*1e6
meas dc i_up_ua find i_up at=0.35

* DN alone on
alterparam upon=0
reset
dc vcp 0.3 0.4 0.005
let i_dn = i(vout)*1e6
meas dc i_dn_ua find i_dn at=0.35

* Worst mismatch over the range, as a magnitude
let mismatch = abs(200*(dc1.i_up - i_dn)/(dc1.i_up + i_dn))
meas dc mismatch_pct max mismatch
.endc

.end
