arm_race: first compare after ARM rises together with an FB edge

.include ../spice/charge_path.spice

* FB's edge against ARM's rise, positive when FB comes later
.param skew_ps=0

* release of the hold, the restart's FB edge beside it, and the first compare 300 ns on
.param t_release=600n
.param t_first={t_release+300n}
.param t_fb={t_release+skew_ps*1p}

* supplies and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
ibias_lead VDDA IBIAS_LEAD 10u
ibias_lag VDDA IBIAS_LAG 10u

* RESETN released early, ARM held low until the release: the PFD starts in reset
vreset reset_source 0 pwl(0 0 100n 0 100.2n {vdd})
varm arm_source 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
rarm_lead arm_source ARM_LEAD 1k
rarm_lag arm_source ARM_LAG 1k
rreset_lead reset_source RESETN_LEAD 1k
rreset_lag reset_source RESETN_LAG 1k

* The REF edge that the counters aligned to came 12 ns before the release, and REF is still
* high then. FB is high for one PO period from the restart's edge.
* lead: REF leads FB by 500 ps in the first compare; lag: FB leads REF by 500 ps
vref_lead ref_lead_source 0 pwl(0 0 {t_release-12n} 0 {t_release-11.8n} {vdd} {t_release+100n} {vdd}
+ {t_release+100.2n} 0 {t_first} 0 {t_first+200p} {vdd})
vfb_lead fb_lead_source 0 pwl(0 0 {t_fb} 0 {t_fb+200p} {vdd} {t_fb+4n} {vdd} {t_fb+4.2n} 0
+ {t_first+500p} 0 {t_first+700p} {vdd})
vref_lag ref_lag_source 0 pwl(0 0 {t_release-12n} 0 {t_release-11.8n} {vdd} {t_release+100n} {vdd}
+ {t_release+100.2n} 0 {t_first+500p} 0 {t_first+700p} {vdd})
vfb_lag fb_lag_source 0 pwl(0 0 {t_fb} 0 {t_fb+200p} {vdd} {t_fb+4n} {vdd} {t_fb+4.2n} 0
+ {t_first} 0 {t_first+200p} {vdd})
rref_lead ref_lead_source REF_LEAD 1k
rfb_lead fb_lead_source FB_LEAD 1k
rref_lag ref_lag_source REF_LAG 1k
rfb_lag fb_lag_source FB_LAG 1k

* static pins
vlow low_source 0 0
rpd_lead low_source PD_LEAD 1k
rpd_lag low_source PD_LAG 1k
vtm_up TM_UP 0 0
vtm_dn TM_DN 0 0
vtm_meas TM_MEAS 0 0
ctest_lead TEST_LEAD 0 1p
rtest_lead TEST_LEAD 0 10meg
ctest_lag TEST_LAG 0 1p
rtest_lag TEST_LAG 0 10meg

xlead VDDA VDDD 0 REF_LEAD FB_LEAD ARM_LEAD PD_LEAD IBIAS_LEAD RESETN_LEAD TM_UP TM_DN TM_MEAS CP_LEAD TEST_LEAD
+ REF_C_LEAD UPDN_LEAD charge_path
xlag VDDA VDDD 0 REF_LAG FB_LAG ARM_LAG PD_LAG IBIAS_LAG RESETN_LAG TM_UP TM_DN TM_MEAS CP_LAG TEST_LAG
+ REF_C_LAG UPDN_LAG charge_path

* outputs held at 0.35 V
vout_lead CP_LEAD 0 0.35
vout_lag CP_LAG 0 0.35

.param pump_ua=20
.save i(vout_lead) i(vout_lag) v(xlead.ref_b) v(xlead.fb_b) v(xlag.ref_b) v(xlag.fb_b)
+ v(xlead.dn) v(xlag.dn) v(xlead.up) v(xlag.up)
.tran 50p {t_first+250n} 0 500p

* phase error of the first compare at the PFD pins, positive when REF leads
.meas tran dt_lead trig v(xlead.ref_b) val={vdd/2} rise=2 targ v(xlead.fb_b) val={vdd/2} rise=2
.meas tran dt_lag trig v(xlag.ref_b) val={vdd/2} rise=2 targ v(xlag.fb_b) val={vdd/2} rise=2

* charge from just before the release to the end of the first compare
.meas tran q_lead integ i(vout_lead) from={t_release-20n} to={t_first+250n}
.meas tran q_lag integ i(vout_lag) from={t_release-20n} to={t_first+250n}
.meas tran err_lead param='abs(q_lead-pump_ua*1e-6*dt_lead)/abs(pump_ua*1e-6*dt_lead)*100'
.meas tran err_lag param='abs(q_lag-pump_ua*1e-6*dt_lag)/abs(pump_ua*1e-6*dt_lag)*100'
.meas tran error_pct param='max(err_lead, err_lag)'

* charge between the release and the first compare, and DN just before that compare
.meas tran q_release_lead integ i(vout_lead) from={t_release-20n} to={t_first-20n}
.meas tran q_release_lag integ i(vout_lag) from={t_release-20n} to={t_first-20n}
.meas tran release_fc param='max(abs(q_release_lead), abs(q_release_lag))*1e15'
.meas tran dn_before_lead find v(xlead.dn) at={t_first-20n}
.meas tran dn_before_lag find v(xlag.dn) at={t_first-20n}
.meas tran dn_before_frac param='max(dn_before_lead, dn_before_lag)/vdd'
.meas tran first_lead_fc param='q_lead*1e15'
.meas tran first_lag_fc param='q_lag*1e15'

.end
