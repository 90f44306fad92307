Pump DC mismatch

* Supply and bias
VDD vdda 0 {vdd}
IBIAS vdda ibias 10u

* Steering gates
* Hold them at static rail levels, which is what the CMOS drivers give at DC.
.param upon=1
VGUO guo 0 {vdd*(1-upon)}
VGUD gud 0 {vdd*upon}
VGDO gdo 0 {vdd*(1-upon)}
VGDD gdd 0 {vdd*upon}

* Output held by the bench
VCP cp_out 0 0.35

* Test pin and mode
.param measure=0
VTEST test 0 0.35
VTM tm_meas 0 {vdd*measure}

* Pump with the follower wired as in the macro
xpump vdda 0 ibias 0 tm_meas guo gud gdo gdd su sd cp_out test dump vbp vbp vbn pump
xfollower vdda 0 cp_out dump dump vbp follower

.save v(cp_out) v(su) v(sd) i(vcp) v(test) v(xpump.sense) v(ibias) v(vbn)

.control
* UP alone on
dc vcp 0.3 0.4 0.005
let i_up = i(vcp)*1e6
let su_cp = (v(su) - v(cp_out))*1e3
meas dc i_up_ua find i_up at=0.35
meas dc su_cp_0p30_mv find su_cp at=0.3
meas dc su_cp_0p35_mv find su_cp at=0.35
meas dc su_cp_0p40_mv find su_cp at=0.4

* DN alone on
alterparam upon=0
reset
dc vcp 0.3 0.4 0.005
let i_dn = -i(vcp)*1e6
let cp_sd = (v(cp_out) - v(sd))*1e3
let sd_mv = v(sd)*1e3
meas dc i_dn_ua find i_dn at=0.35
meas dc cp_sd_0p30_mv find cp_sd at=0.3
meas dc cp_sd_0p35_mv find cp_sd at=0.35
meas dc cp_sd_0p40_mv find cp_sd at=0.4
meas dc sink_drain_mv find sd_mv at=0.3

* Worst mismatch over the range, with its sign
let mismatch = 200*(dc1.i_up - i_dn)/(dc1.i_up + i_dn)
meas dc mismatch_high max mismatch
meas dc mismatch_low min mismatch
if abs(mismatch_high) > abs(mismatch_low)
  let mismatch_pct = mismatch_high
else
  let mismatch_pct = mismatch_low
end
print mismatch_pct

* Write the sweep for the datasheet
set wr_singlescale
set wr_vecnames
wrdata pump_dc_sweep.dat dc1.i_up i_dn mismatch

* Sensed pin passed to MPSENSE, CP_OUT and TEST each from 0 to 0.4 V
dc vcp 0 0.4 0.05 vtest 0 0.4 0.05
let out_error = abs(v(xpump.sense) - v(cp_out))*1e3
meas dc sense_out_mv max out_error
alterparam measure=1
reset
dc vcp 0 0.4 0.05 vtest 0 0.4 0.05
let test_error = abs(v(xpump.sense) - v(test))*1e3
meas dc sense_test_mv max test_error
let sense_error_mv = sense_test_mv
if dc3.sense_out_mv > sense_test_mv
  let sense_error_mv = dc3.sense_out_mv
end
print sense_error_mv

* IBIAS pin at 0.35 V output, and the currents at 9, 10 and 11 uA of bias
alterparam measure=0
alterparam upon=1
reset
dc ibias 9u 11u 1u
let i_up_bias = i(vcp)*1e6
let ibias_vbn = (v(ibias) - v(vbn))*1e3
meas dc ibias_v find v(ibias) at=10u
meas dc ibias_over_vbn_mv find ibias_vbn at=10u
meas dc up_9ua find i_up_bias at=9u
meas dc up_10ua find i_up_bias at=10u
meas dc up_11ua find i_up_bias at=11u
alterparam upon=0
reset
dc ibias 9u 11u 1u
let i_dn_bias = -i(vcp)*1e6
meas dc dn_9ua find i_dn_bias at=9u
meas dc dn_10ua find i_dn_bias at=10u
meas dc dn_11ua find i_dn_bias at=11u

* percent of pump current per percent of IBIAS, over 9 to 11 uA
let up_ibias_sensitivity = (dc5.up_11ua - dc5.up_9ua)/dc5.up_10ua/0.2
let dn_ibias_sensitivity = (dn_11ua - dn_9ua)/dn_10ua/0.2
print up_ibias_sensitivity dn_ibias_sensitivity
.endc

.end
