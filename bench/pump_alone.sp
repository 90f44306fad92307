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

* Output held by the bench
VCP cp_out 0 0.35

* Hold DUMP at the output voltage in place of the follower, so that the
* figure belongs to the pump alone.
EDUMP dump 0 cp_out 0 1

* Normal mode, test pin on its pad
VTM tm_meas 0 0
CTEST_PAD test 0 1p
RTEST_PAD test 0 10meg

* Bias loop closed at the top-level wire
xpump vdda 0 ibias tm_meas guo gud gdo gdd su sd cp_out test dump vbp vbp vbn pump

.save v(cp_out) i(vcp)

.control
* UP alone on
dc vcp 0.3 0.4 0.005
let i_up = i(vcp)*1e6
meas dc i_up_ua find i_up at=0.35

* DN alone on
alterparam upon=0
reset
dc vcp 0.3 0.4 0.005
let i_dn = -i(vcp)*1e6
meas dc i_dn_ua find i_dn at=0.35

* Worst mismatch over the range, as a magnitude
let mismatch = abs(200*(dc1.i_up - i_dn)/(dc1.i_up + i_dn))
meas dc mismatch_pct max mismatch
.endc

.end
