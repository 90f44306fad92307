test_mode: forced UP and DN currents at TEST against the pumping currents

.include ../spice/charge_path.spice
.include ../spice/loop_filter.spice

* supplies, bias and the high pins ramp up together from 0 V in 200 ns
* With the power-down devices on IBIAS the operating point with the supplies up failed gmin and
* source stepping and the transient op at slow, 1.05 V, -40 C ("trouble with node ibias_forced").
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vdd})
ibias_forced VDDA IBIAS_FORCED pwl(0 0 200n 10u)
ibias_pumping VDDA IBIAS_PUMPING pwl(0 0 200n 10u)

* REF at 1 MHz, 200 ps edges through 1 kOhm, first edge at 1 us
vref ref_source 0 pulse(0 {vdd} 1u 200p 200p 499.8n 1u)
rref_forced ref_source REF_FORCED 1k

* no carrier, so FB stays low
vfb fb_source 0 0
rfb_forced fb_source FB_FORCED 1k

* static pins
.param up_on=0 dn_on=0
vtm_up tm_up_source 0 pwl(0 0 200n {vdd*up_on})
rtm_up_forced tm_up_source TM_UP_FORCED 1k
vtm_dn tm_dn_source 0 pwl(0 0 200n {vdd*dn_on})
rtm_dn_forced tm_dn_source TM_DN_FORCED 1k
vhigh high_source 0 pwl(0 0 200n {vdd})
vlow low_source 0 0

* test mode as the tester runs it: RESETN high, TM_MEAS high
rreset_forced high_source RESETN_FORCED 1k
rmeas_forced high_source TM_MEAS_FORCED 1k
* counters free to arm the PFD, so that TM_MEAS alone must hold it in reset
rarm_forced high_source ARM_FORCED 1k
rpd_forced low_source PD_FORCED 1k
xforced VDDA VDDD 0 REF_FORCED FB_FORCED ARM_FORCED PD_FORCED IBIAS_FORCED RESETN_FORCED TM_UP_FORCED TM_DN_FORCED
+ TM_MEAS_FORCED CP_FORCED TEST_FORCED REF_C_FORCED UPDN_FORCED
+ charge_path

* CP_OUT on the discharged loop filter, which the tester can't reach
xfilter CP_FORCED VCTRL 0 loop_filter
.ic v(CP_FORCED)=0 v(xfilter.n1)=0 v(VCTRL)=0
vtest TEST_FORCED 0 0.35

* pumping reference from the PFD, TM_MEAS low, CP_OUT held at 0.35 V
* RESETN starts low and rises at 500 ns, because from a high start the PFD would sit in its reset
* loop's metastable state with UP and DN both high. At 1 us one REF edge with FB low sets UP, or
* one FB edge with REF low sets DN, and nothing clears it within the run.
vreset_pumping reset_pumping_source 0 pwl(0 0 500n 0 500.2n {vdd})
rreset_pumping reset_pumping_source RESETN_PUMPING 1k
vref_pumping ref_pumping_source 0 pwl(0 0 1u 0 1.0002u {vdd*up_on})
rref_pumping ref_pumping_source REF_PUMPING 1k
vfb_pumping fb_pumping_source 0 pwl(0 0 1u 0 1.0002u {vdd*dn_on})
rfb_pumping fb_pumping_source FB_PUMPING 1k
rmeas_pumping low_source TM_MEAS_PUMPING 1k
rarm_pumping high_source ARM_PUMPING 1k
rpd_pumping low_source PD_PUMPING 1k
rtm_up_pumping low_source TM_UP_PUMPING 1k
rtm_dn_pumping low_source TM_DN_PUMPING 1k
xpumping VDDA VDDD 0 REF_PUMPING FB_PUMPING ARM_PUMPING PD_PUMPING IBIAS_PUMPING RESETN_PUMPING TM_UP_PUMPING TM_DN_PUMPING
+ TM_MEAS_PUMPING CP_PUMPING TEST_PUMPING REF_C_PUMPING UPDN_PUMPING
+ charge_path
vout CP_PUMPING 0 0.35
vtest_pumping TEST_PUMPING 0 0.35

* starting guess for both bias loops
* With the pump and follower extracted, the DN operating point at slow, -40 C
* found no solution from the default start. ngspice takes numbers only here.
.nodeset v(xforced.vbp)=0.5 v(xpumping.vbp)=0.5 v(xforced.vbn)=0.39 v(xpumping.vbn)=0.39
+ v(xforced.xpump.y)=0.34 v(xpumping.xpump.y)=0.34

* A smaller gmin lets the UP operating point converge at sf, 1.05 V, -40 C, where gmin and source
* stepping both failed from the default 1e-12 S, and further node guesses broke slow, 1.05 V, -40 C
.options gmin=1e-15

* supply for the control section
.csparam vdd={vdd}

.save i(vtest) i(vout) v(CP_FORCED) v(xforced.up) v(xforced.dn) v(xforced.vbp)
+ v(xpumping.up) v(xpumping.dn)

.control
* UP forced
alterparam up_on=1
reset
tran 10n 6u
meas tran i_up_test avg i(vtest) from=2.5u to=5.5u
meas tran i_up_out avg i(vout) from=2.5u to=5.5u
meas tran dn_during_up max v(xforced.dn) from=0.5u to=6u
meas tran cp_up_max max v(CP_FORCED) from=0 to=6u
meas tran pumping_up_min min v(xpumping.up) from=2.5u to=5.5u
meas tran pumping_dn_stray max v(xpumping.dn) from=2.5u to=5.5u

* DN forced
alterparam up_on=0
alterparam dn_on=1
reset
tran 10n 6u
meas tran i_dn_test avg i(vtest) from=2.5u to=5.5u
meas tran i_dn_out avg i(vout) from=2.5u to=5.5u
meas tran up_during_dn max v(xforced.up) from=0.5u to=6u
meas tran cp_dn_max max v(CP_FORCED) from=0 to=6u
meas tran pumping_dn_min min v(xpumping.dn) from=2.5u to=5.5u
meas tran pumping_up_stray max v(xpumping.up) from=2.5u to=5.5u

* report in microamps and percent
let i_up_out_ua = tran1.i_up_out*1e6
let i_up_test_ua = tran1.i_up_test*1e6
let i_dn_out_ua = -i_dn_out*1e6
let i_dn_test_ua = -i_dn_test*1e6
let up_error_pct = abs(i_up_test_ua - i_up_out_ua)/abs(i_up_out_ua)*100
let dn_error_pct = abs(i_dn_test_ua - i_dn_out_ua)/abs(i_dn_out_ua)*100
let error_pct = up_error_pct
if dn_error_pct > up_error_pct
  let error_pct = dn_error_pct
end

* flag a set flip-flop and a charged filter, as a share of the supply and in millivolts
let stray_dn_frac = tran1.dn_during_up/$&vdd
let stray_up_frac = up_during_dn/$&vdd
let cp_out_max_mv = tran1.cp_up_max*1e3
if cp_dn_max > tran1.cp_up_max
  let cp_out_max_mv = cp_dn_max*1e3
end

* pumping side: the set output as a share of the supply, and the other one
let pumping_set_frac = tran1.pumping_up_min/$&vdd
if pumping_dn_min < tran1.pumping_up_min
  let pumping_set_frac = pumping_dn_min/$&vdd
end
let pumping_stray_frac = tran1.pumping_dn_stray/$&vdd
if pumping_up_stray > tran1.pumping_dn_stray
  let pumping_stray_frac = pumping_up_stray/$&vdd
end

* fail the comparison when a pumping current is missing, since two leakages can agree
if abs(i_up_out_ua) < 1 | abs(i_dn_out_ua) < 1
  echo test_mode: a pumping current is below 1 uA, so the comparison is void
  let error_pct = 100
end
print i_up_out_ua i_dn_out_ua i_up_test_ua i_dn_test_ua up_error_pct dn_error_pct error_pct
print stray_up_frac stray_dn_frac cp_out_max_mv pumping_set_frac pumping_stray_frac
quit
.endc

.end
