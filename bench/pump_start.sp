Pump start-up from a discharged loop filter

* Supply and bias ramp up together
.param ramp=200n
VDD vdda 0 pwl(0 0 {ramp} {vdd})
IBIAS vdda ibias pwl(0 0 {ramp} 10u)

* UP held on, DN dumped
* Drive the gates from kit buffers, so that their high levels follow the supply ramp.
xguo guo 0 vdda 0 sg13g2_buf_1
xgud gud vdda vdda 0 sg13g2_buf_1
xgdo gdo 0 vdda 0 sg13g2_buf_1
xgdd gdd vdda vdda 0 sg13g2_buf_1

* Normal mode, test pin on its pad
VTM tm_meas 0 0
CTEST_PAD test 0 1p
RTEST_PAD test 0 10meg

* Pump, follower and the real loop filter
.include spice/loop_filter.spice
xpump vdda 0 ibias tm_meas guo gud gdo gdd su sd cp_out test dump vbp vbp vbn pump
xfollower vdda 0 cp_out dump dump vbp follower
VSENSE cp_out cp 0
xfilter cp vctrl 0 loop_filter

.save v(cp_out) v(dump) v(vbp) i(vsense)

.control
tran 2n 1.5u

* Average over 1 us once the supply has settled
let into_filter = i(vsense)*1e6
meas tran up_ua avg into_filter from=300n to=1.3u
let dump_cp = (v(dump) - v(cp_out))*1e3
meas tran dump_offset_mv avg dump_cp from=300n to=1.3u
meas tran cp_start_v find v(cp_out) at=300n
meas tran cp_end_v find v(cp_out) at=1.3u
.endc

.end
