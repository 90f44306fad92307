PFD and test switch timing

* Supplies
Vdda vdda 0 {vdd}
Vdd vdd 0 {vdd}
Vpump vpump 0 {vdd}

* Reference, rising at 0.2 us in every 1 us period
Vref ref_src 0 PULSE(0 {vdd} 199.9n 200p 200p 499.8n 1u)
Rref ref_src ref_in 1k
Xbref ref ref_in vdd 0 sg13g2_buf_2

* Feedback: 20 ns late under reset, in step, 2 ns late, 2 ns early, in step, then held low through
* one REF edge (UP pumping) and raised twice while REF is low (DN pumping), 50 ps late, 50 ps early,
* and last a 4 ns pulse 20 ns early, as the counters give it
Vfb fb_src 0 PWL(
+ 0 0 219.9n 0 220.1n {vdd} 699.9n {vdd}
+ 700.1n 0 1199.9n 0 1200.1n {vdd} 1699.9n {vdd}
+ 1700.1n 0 2201.9n 0 2202.1n {vdd} 2699.9n {vdd}
+ 2700.1n 0 3197.9n 0 3198.1n {vdd} 3699.9n {vdd}
+ 3700.1n 0 4199.9n 0 4200.1n {vdd} 4699.9n {vdd}
+ 4700.1n 0 5199.9n 0 5200.1n {vdd} 5699.9n {vdd}
+ 5700.1n 0 6199.9n 0 6200.1n {vdd} 6699.9n {vdd}
+ 6700.1n 0 7199.9n 0 7200.1n {vdd} 7699.9n {vdd}
+ 7700.1n 0 8699.9n 0 8700.1n {vdd} 8719.9n {vdd} 8720.1n 0 8739.9n 0 8740.1n {vdd} 9699.9n {vdd}
+ 9700.1n 0 10199.95n 0 10200.15n {vdd} 10699.9n {vdd}
+ 10700.1n 0 11199.85n 0 11200.05n {vdd} 11699.9n {vdd}
+ 11700.1n 0 12179.9n 0 12180.1n {vdd} 12183.9n {vdd} 12184.1n 0)
Rfb fb_src fb_in 1k
Xbfb fb fb_in vdd 0 sg13g2_buf_2

* Static pins
Vresetn resetn_src 0 PWL(0 0 899.9n 0 900.1n {vdd})
Rresetn resetn_src resetn 1k
Varm arm_src 0 {vdd}
Rarm arm_src arm 1k
Vpd pd 0 0
Vtm_up tm_up_src 0 PWL(0 0 3899.9n 0 3900.1n {vdd} 4899.9n {vdd} 4900.1n 0
+ 5999.9n 0 6000.1n {vdd} 6899.9n {vdd} 6900.1n 0)
Rtm_up tm_up_src tm_up 1k
Vtm_dn tm_dn_src 0 PWL(0 0 4949.9n 0 4950.1n {vdd} 5899.9n {vdd} 5900.1n 0
+ 6999.9n 0 7000.1n {vdd} 7899.9n {vdd} 7900.1n 0)
Rtm_dn tm_dn_src tm_dn 1k
Vtm_meas tm_meas_src 0 PWL(0 0 5949.9n 0 5950.1n {vdd} 7949.9n {vdd} 7950.1n 0)
Rtm_meas tm_meas_src tm_meas 1k

* Device under test
Xpfd vdda 0 ref fb resetn arm pd tm_meas tm_up tm_dn up upb dn dnb pfd
Xsw vdda 0 tm_meas pd up upb dn dnb su sd test guo gud gdo gdd test_switch

* Pump source and sink, 20 uA each
* Copy the pump's device sizes, so the drives see the switch gates at their real bias.
Ibp vbp 0 20u
XMbp vbp vbp vpump vpump sg13_lv_pmos w=48u l=3u ng=8 m=1
XMsrc su vbp vpump vpump sg13_lv_pmos w=48u l=3u ng=8 m=1
Ibn vpump vbn 20u
XMbn vbn vbn 0 0 sg13_lv_nmos w=28u l=4u ng=8 m=1
XMsnk sd vbn 0 0 sg13_lv_nmos w=28u l=4u ng=8 m=1

* Pump steering switches as the load
XMuo cp_out guo su vpump sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMud dump gud su vpump sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMdo cp_out gdo sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMdd dump gdd sd 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* Output, dump and test pin held at 0.35 V
Vcp cp_out 0 0.35
Vdump dump 0 0.35
Vtest test 0 0.35

* Save the probed nodes
.save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(guo) v(gud) v(gdo) v(gdd)
+ i(vdda) i(vcp) i(vtest)

* Tighten the truncation error on edges. At the default trtol the skew moved by 3 ps with the step size.
.options trtol=1
.tran 1p 12.6u 0 2n

* Hold in reset
.meas tran hold_up_max max v(up) from=100n to=850n
.meas tran hold_dn_max max v(dn) from=100n to=850n
.meas tran hold_up_frac param='hold_up_max/vdd'
.meas tran hold_dn_frac param='hold_dn_max/vdd'

* Pulse widths and skew in step
.meas tran up1_on when v(up)={vdd/2} rise=1 from=1.1u to=1.6u
.meas tran up1_off when v(up)={vdd/2} fall=1 from=1.1u to=1.6u
.meas tran dn1_on when v(dn)={vdd/2} rise=1 from=1.1u to=1.6u
.meas tran dn1_off when v(dn)={vdd/2} fall=1 from=1.1u to=1.6u
.meas tran up_width_ps param='(up1_off-up1_on)*1e12'
.meas tran dn_width_ps param='(dn1_off-dn1_on)*1e12'
.meas tran reset_delay_ps param='min(up_width_ps,dn_width_ps)'
.meas tran skew_ps param='(dn1_on-up1_on)*1e12'

* Crossings at the pump gates
.meas tran vu_on find v(gud) when v(guo)=v(gud) cross=1 from=1.1u to=1.6u
.meas tran vu_off find v(gud) when v(guo)=v(gud) cross=2 from=1.1u to=1.6u
.meas tran vd_on find v(gdd) when v(gdo)=v(gdd) cross=1 from=1.1u to=1.6u
.meas tran vd_off find v(gdd) when v(gdo)=v(gdd) cross=2 from=1.1u to=1.6u
.meas tran up_cross_on_frac param='vu_on/vdd'
.meas tran up_cross_off_frac param='vu_off/vdd'
.meas tran dn_cross_on_frac param='vd_on/vdd'
.meas tran dn_cross_off_frac param='vd_off/vdd'
* Report the crossing further from mid-rail
.meas tran up_cross_frac param='abs(vu_on-vdd/2)>abs(vu_off-vdd/2) ? up_cross_on_frac : up_cross_off_frac'
.meas tran dn_cross_frac param='abs(vd_on-vdd/2)>abs(vd_off-vdd/2) ? dn_cross_on_frac : dn_cross_off_frac'

* Power over one reference period
.meas tran idda avg i(vdda) from=1.1u to=2.1u
.meas tran power_uw param='-idda*vdd*1e6'

* REF leading by 2 ns
.meas tran ref2 when v(ref)={vdd/2} rise=1 from=2.1u to=2.6u
.meas tran fb2 when v(fb)={vdd/2} rise=1 from=2.1u to=2.6u
.meas tran up2_on when v(up)={vdd/2} rise=1 from=2.1u to=2.6u
.meas tran up2_off when v(up)={vdd/2} fall=1 from=2.1u to=2.6u
.meas tran dn2_on when v(dn)={vdd/2} rise=1 from=2.1u to=2.6u
.meas tran dn2_off when v(dn)={vdd/2} fall=1 from=2.1u to=2.6u
.meas tran lead_phase_ps param='(fb2-ref2)*1e12'
.meas tran lead_error_ps param='((up2_off-up2_on)-(dn2_off-dn2_on))*1e12-lead_phase_ps'

* FB leading by 2 ns
.meas tran ref3 when v(ref)={vdd/2} rise=1 from=3.1u to=3.6u
.meas tran fb3 when v(fb)={vdd/2} rise=1 from=3.1u to=3.6u
.meas tran up3_on when v(up)={vdd/2} rise=1 from=3.1u to=3.6u
.meas tran up3_off when v(up)={vdd/2} fall=1 from=3.1u to=3.6u
.meas tran dn3_on when v(dn)={vdd/2} rise=1 from=3.1u to=3.6u
.meas tran dn3_off when v(dn)={vdd/2} fall=1 from=3.1u to=3.6u
.meas tran lag_phase_ps param='(ref3-fb3)*1e12'
.meas tran lag_error_ps param='((dn3_off-dn3_on)-(up3_off-up3_on))*1e12-lag_phase_ps'

* REF leading by 50 ps
.meas tran ref10 when v(ref)={vdd/2} rise=1 from=10.1u to=10.6u
.meas tran fb10 when v(fb)={vdd/2} rise=1 from=10.1u to=10.6u
.meas tran up10_on when v(up)={vdd/2} rise=1 from=10.1u to=10.6u
.meas tran up10_off when v(up)={vdd/2} fall=1 from=10.1u to=10.6u
.meas tran dn10_on when v(dn)={vdd/2} rise=1 from=10.1u to=10.6u
.meas tran dn10_off when v(dn)={vdd/2} fall=1 from=10.1u to=10.6u
.meas tran fine_lead_phase_ps param='(fb10-ref10)*1e12'
.meas tran fine_lead_error_ps param='((up10_off-up10_on)-(dn10_off-dn10_on))*1e12-fine_lead_phase_ps'

* FB leading by 50 ps
.meas tran ref11 when v(ref)={vdd/2} rise=1 from=11.1u to=11.6u
.meas tran fb11 when v(fb)={vdd/2} rise=1 from=11.1u to=11.6u
.meas tran up11_on when v(up)={vdd/2} rise=1 from=11.1u to=11.6u
.meas tran up11_off when v(up)={vdd/2} fall=1 from=11.1u to=11.6u
.meas tran dn11_on when v(dn)={vdd/2} rise=1 from=11.1u to=11.6u
.meas tran dn11_off when v(dn)={vdd/2} fall=1 from=11.1u to=11.6u
.meas tran fine_lag_phase_ps param='(ref11-fb11)*1e12'
.meas tran fine_lag_error_ps param='((dn11_off-dn11_on)-(up11_off-up11_on))*1e12-fine_lag_phase_ps'

* Test pins high with TM_MEAS low leave the outputs to the PFD, after its in-step compare
.meas tran tm_up_idle_max max v(up) from=4.3u to=4.85u
.meas tran tm_dn_idle_max max v(dn) from=5.3u to=5.85u
.meas tran tm_up_idle_frac param='tm_up_idle_max/vdd'
.meas tran tm_dn_idle_frac param='tm_dn_idle_max/vdd'

* Forced outputs in test mode
.meas tran force_up_min min v(up) from=6.1u to=6.85u
.meas tran force_dn_min min v(dn) from=7.1u to=7.85u
.meas tran force_up_frac param='force_up_min/vdd'
.meas tran force_dn_frac param='force_dn_min/vdd'

* Test mode holds the OUT legs off
.meas tran meas_guo_min min v(guo) from=6u to=7.9u
.meas tran meas_gdo_max max v(gdo) from=6u to=7.9u
.meas tran meas_guo_frac param='meas_guo_min/vdd'
.meas tran meas_gdo_frac param='meas_gdo_max/vdd'

* Forced currents at the test pin against the pumping currents
* UP pumps from the REF edge at 8.2 us until FB rises at 8.7 us, and DN from FB's second edge at
* 8.74 us until the REF edge at 9.2 us.
.meas tran itest_up avg i(vtest) from=6.3u to=6.65u
.meas tran itest_dn avg i(vtest) from=7.3u to=7.65u
.meas tran iout_up avg i(vcp) from=8.3u to=8.65u
.meas tran iout_dn avg i(vcp) from=8.8u to=9.15u
.meas tran test_up_error_pct param='abs(itest_up/iout_up-1)*100'
.meas tran test_dn_error_pct param='abs(itest_dn/iout_dn-1)*100'
.meas tran pump_up_min min v(up) from=8.3u to=8.65u
.meas tran pump_dn_min min v(dn) from=8.8u to=9.15u
.meas tran pump_set_frac param='min(pump_up_min, pump_dn_min)/vdd'

* Short FB pulse ahead of REF: DN set, then cleared by the reset while FB is low again
.meas tran short_fb_set_max max v(dn) from=12.17u to=12.23u
.meas tran short_fb_left_max max v(dn) from=12.25u to=12.6u
.meas tran short_fb_set_frac param='short_fb_set_max/vdd'
.meas tran short_fb_left_frac param='short_fb_left_max/vdd'

.end
