test_pins_idle: current into CP_OUT with TM_UP and TM_DN left high and TM_MEAS low

.include ../spice/charge_path.spice

* supplies and bias ramp up together, one bias source for each case
* The operating point with the supplies up failed to converge at slow, -40 C once both sources
* pumped, so the run starts from everything at 0 V.
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vdd})
ibias_released VDDA IBIAS_RELEASED pwl(0 0 200n 10u)
ibias_held VDDA IBIAS_HELD pwl(0 0 200n 10u)

* static pins through 1 kOhm: test pins and ARM high, TM_MEAS, PD, REF and FB low
vhigh high_source 0 pwl(0 0 200n {vdd})
vlow low_source 0 0
rtm_up_released high_source TM_UP_RELEASED 1k
rtm_dn_released high_source TM_DN_RELEASED 1k
rmeas_released low_source TM_MEAS_RELEASED 1k
rref_released low_source REF_RELEASED 1k
rfb_released low_source FB_RELEASED 1k
rarm_released high_source ARM_RELEASED 1k
rpd_released low_source PD_RELEASED 1k
rtm_up_held high_source TM_UP_HELD 1k
rtm_dn_held high_source TM_DN_HELD 1k
rmeas_held low_source TM_MEAS_HELD 1k
rref_held low_source REF_HELD 1k
rfb_held low_source FB_HELD 1k
rarm_held high_source ARM_HELD 1k
rpd_held low_source PD_HELD 1k

* RESETN released at 500 ns in one case and held low in the other
* Start low in both, because with RESETN high from time zero the PFD would sit in its reset loop's
* metastable state with UP and DN both high.
vreset reset_source 0 pwl(0 0 500n 0 500.2n {vdd})
rreset_released reset_source RESETN_RELEASED 1k
rreset_held low_source RESETN_HELD 1k

xreleased VDDA VDDD 0 REF_RELEASED FB_RELEASED ARM_RELEASED PD_RELEASED IBIAS_RELEASED RESETN_RELEASED TM_UP_RELEASED
+ TM_DN_RELEASED TM_MEAS_RELEASED CP_RELEASED TEST_RELEASED REF_C_RELEASED UPDN_RELEASED
+ charge_path
xheld VDDA VDDD 0 REF_HELD FB_HELD ARM_HELD PD_HELD IBIAS_HELD RESETN_HELD TM_UP_HELD
+ TM_DN_HELD TM_MEAS_HELD CP_HELD TEST_HELD REF_C_HELD UPDN_HELD
+ charge_path

* CP_OUT held at 0.35 V, TEST tied to VSS
* The off pass device from TEST to the sense gate leaks from CP_OUT into TEST, most with TEST at VSS.
* On a floating pad (10 MOhm and 1 pF) TEST settles over about 10 us, longer than this run.
vout_released CP_RELEASED 0 0.35
vout_held CP_HELD 0 0.35
vtest_released TEST_RELEASED 0 0
vtest_held TEST_HELD 0 0

.save i(vout_released) i(vout_held) v(xreleased.up) v(xreleased.dn) v(xheld.up) v(xheld.dn)
.tran 10n 1.2u

* current into CP_OUT once the release has settled, positive into the loop filter
.meas tran i_released avg i(vout_released) from=900n to=1.2u
.meas tran i_held avg i(vout_held) from=900n to=1.2u
.meas tran released_na param='i_released*1e9'
.meas tran held_na param='i_held*1e9'
.meas tran idle_na param='max(abs(released_na), abs(held_na))'

* change of the released current between the halves of the window, to show it has settled
.meas tran i_released_early avg i(vout_released) from=900n to=1.05u
.meas tran i_released_late avg i(vout_released) from=1.05u to=1.2u
.meas tran released_drift_na param='(i_released_late-i_released_early)*1e9'

* PFD outputs over the same window, as a share of the supply
.meas tran up_released_max max v(xreleased.up) from=900n to=1.2u
.meas tran dn_released_max max v(xreleased.dn) from=900n to=1.2u
.meas tran up_held_max max v(xheld.up) from=900n to=1.2u
.meas tran dn_held_max max v(xheld.dn) from=900n to=1.2u
.meas tran drive_max_frac param='max(max(up_released_max, dn_released_max), max(up_held_max, dn_held_max))/vdd'

.end
