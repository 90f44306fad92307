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
xpump vdda 0 ibias 0 tm_meas guo gud gdo gdd su sd cp_out test dump vbp vbp vbn pump
xfollower vdda 0 cp_out dump dump vbp follower
VSENSE cp_out cp 0
xfilter cp vctrl 0 loop_filter

.save v(cp_out) v(dump) v(vbp) i(vsense)

* levels that bound the window on CP_OUT
.csparam cp_from=0.15
.csparam cp_to=0.3

.control
tran 2n 800n

* Average while CP_OUT rises from 0.15 to 0.3 V.
* 20 uA into C2 raises CP_OUT by about 1.7 V/us, so the window lasts only 130 to 170 ns. At 0.15 V
* the supply has been up for 120 ns or more and VBP has settled, and below 0.2 V the floor device acts.
let into_filter = i(vsense)*1e6
meas tran window_from when v(cp_out)=$&cp_from rise=1
meas tran window_to when v(cp_out)=$&cp_to rise=1
meas tran up_ua avg into_filter from=$&window_from to=$&window_to
let dump_cp = (v(dump) - v(cp_out))*1e3
meas tran dump_offset_mv avg dump_cp from=$&window_from to=$&window_to

* CP_OUT range in the window, its start and the bias's move across it
meas tran cp_low_v min v(cp_out) from=$&window_from to=$&window_to
meas tran cp_high_v max v(cp_out) from=$&window_from to=$&window_to
meas tran vbp_from find v(vbp) at=$&window_from
meas tran vbp_to find v(vbp) at=$&window_to
let window_from_ns = window_from*1e9
let window_ns = (window_to - window_from)*1e9
let vbp_move_mv = (vbp_to - vbp_from)*1e3
print window_from_ns window_ns vbp_move_mv
quit
.endc

.end
