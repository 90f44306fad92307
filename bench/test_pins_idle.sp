test_pins_idle: current into CP_OUT with TM_UP and TM_DN left high and TM_MEAS low

.include ../spice/charge_path.spice

* supplies and bias, one bias source for each case
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
ibias_released VDDA IBIAS_RELEASED 10u
ibias_held VDDA IBIAS_HELD 10u

* static pins through 1 kOhm: test pins high, TM_MEAS, REF and FB low
vhigh high_source 0 {vdd}
vlow low_source 0 0
rtm_up_released high_source TM_UP_RELEASED 1k
rtm_dn_released high_source TM_DN_RELEASED 1k
rmeas_released low_source TM_MEAS_RELEASED 1k
rref_released low_source REF_RELEASED 1k
rfb_released low_source FB_RELEASED 1k
rtm_up_held high_source TM_UP_HELD 1k
rtm_dn_held high_source TM_DN_HELD 1k
rmeas_held low_source TM_MEAS_HELD 1k
rref_held low_source REF_HELD 1k
rfb_held low_source FB_HELD 1k

* RESETN released at 200 ns in one case and held low in the other
* Start low in both, because with RESETN high from time zero the PFD would sit in its reset loop's
* metastable state with UP and DN both high.
vreset reset_source 0 pwl(0 0 200n 0 200.2n {vdd})
rreset_released reset_source RESETN_RELEASED 1k
rreset_held low_source RESETN_HELD 1k

xreleased VDDA VDDD 0 REF_RELEASED FB_RELEASED IBIAS_RELEASED RESETN_RELEASED TM_UP_RELEASED
+ TM_DN_RELEASED TM_MEAS_RELEASED CP_RELEASED TEST_RELEASED charge_path
xheld VDDA VDDD 0 REF_HELD FB_HELD IBIAS_HELD RESETN_HELD TM_UP_HELD
+ TM_DN_HELD TM_MEAS_HELD CP_HELD TEST_HELD charge_path

* CP_OUT held at 0.35 V, test pins parked on the tester's pad
vout_released CP_RELEASED 0 0.35
vout_held CP_HELD 0 0.35
ctest_pad_released TEST_RELEASED 0 1p
rtest_pad_released TEST_RELEASED 0 10meg
ctest_pad_held TEST_HELD 0 1p
rtest_pad_held TEST_HELD 0 10meg

* starting guess for both bias loops, as in test_mode (numbers only)
.nodeset v(xreleased.vbp)=0.5 v(xheld.vbp)=0.5 v(xreleased.vbn)=0.39 v(xheld.vbn)=0.39
+ v(xreleased.xpump.y)=0.34 v(xheld.xpump.y)=0.34

.save i(vout_released) i(vout_held) v(xreleased.up) v(xreleased.dn) v(xheld.up) v(xheld.dn)
.tran 10n 600n

* current into CP_OUT once the release has settled, positive into the loop filter
.meas tran i_released avg i(vout_released) from=400n to=600n
.meas tran i_held avg i(vout_held) from=400n to=600n
.meas tran released_na param='i_released*1e9'
.meas tran held_na param='i_held*1e9'
.meas tran idle_na param='max(abs(released_na), abs(held_na))'

* PFD outputs over the same window, as a share of the supply
.meas tran up_released_max max v(xreleased.up) from=400n to=600n
.meas tran dn_released_max max v(xreleased.dn) from=400n to=600n
.meas tran up_held_max max v(xheld.up) from=400n to=600n
.meas tran dn_held_max max v(xheld.dn) from=400n to=600n
.meas tran drive_max_frac param='max(max(up_released_max, dn_released_max), max(up_held_max, dn_held_max))/vdd'

.end
