pump_charge: net charge against 20 uA times the phase error at 0.35 V

.include ../spice/charge_path.spice

* supplies and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
ibias VDDA IBIAS 10u

* REF and FB: 200 ps edges through 1 kOhm, one compare every 500 ns
* phase errors +-0.5, +-2, +-20 and +-200 ns; positive means REF leads
vref ref_source 0 pwl(
+ 0 0 500n 0 500.2n {vdd} 750n {vdd} 750.2n 0 1000.5n 0 1000.7n {vdd} 1250.5n {vdd}
+ 1250.7n 0 1500n 0 1500.2n {vdd} 1750n {vdd} 1750.2n 0 2002n 0 2002.2n {vdd} 2252n {vdd}
+ 2252.2n 0 2500n 0 2500.2n {vdd} 2750n {vdd} 2750.2n 0 3020n 0 3020.2n {vdd} 3270n {vdd}
+ 3270.2n 0 3500n 0 3500.2n {vdd} 3750n {vdd} 3750.2n 0 4200n 0 4200.2n {vdd} 4450n {vdd}
+ 4450.2n 0)
rref ref_source REF 1k
vfb fb_source 0 pwl(
+ 0 0 500.5n 0 500.7n {vdd} 750.5n {vdd} 750.7n 0 1000n 0 1000.2n {vdd} 1250n {vdd}
+ 1250.2n 0 1502n 0 1502.2n {vdd} 1752n {vdd} 1752.2n 0 2000n 0 2000.2n {vdd} 2250n {vdd}
+ 2250.2n 0 2520n 0 2520.2n {vdd} 2770n {vdd} 2770.2n 0 3000n 0 3000.2n {vdd} 3250n {vdd}
+ 3250.2n 0 3700n 0 3700.2n {vdd} 3950n {vdd} 3950.2n 0 4000n 0 4000.2n {vdd} 4250n {vdd}
+ 4250.2n 0)
rfb fb_source FB 1k

* PFD held in reset while the bias settles
vreset reset_source 0 pwl(0 0 200n 0 200.2n {vdd})
rreset reset_source RESETN 1k
vtm_up TM_UP 0 0
vtm_dn TM_DN 0 0
vtm_meas TM_MEAS 0 0
varm ARM 0 {vdd}
vpd PD 0 0
ctest_pad TEST 0 1p
rtest_pad TEST 0 10meg

xdut VDDA VDDD 0 REF FB ARM PD IBIAS RESETN TM_UP TM_DN TM_MEAS CP_OUT TEST REF_C UPDN
+ charge_path

* output held at 0.35 V, and the source's current is the pump's output
* The loop filter would leave 0.3 to 0.4 V during the 200 ns compares.
vprobe CP_OUT 0 0.35

.param pump_ua=20
.tran 50p 4500n 0 500p

* phase error at the PFD pins, and the charge of each compare with 200 ns for its settling
.meas tran dt_p500ps trig v(xdut.ref_b) val={vdd/2} rise=1 targ v(xdut.fb_b) val={vdd/2} rise=1
.meas tran q_p500ps integ i(vprobe) from=499n to=700.5n
.meas tran err_p500ps param='abs(q_p500ps-pump_ua*1e-6*dt_p500ps)/abs(pump_ua*1e-6*dt_p500ps)*100'
.meas tran dt_m500ps trig v(xdut.ref_b) val={vdd/2} rise=2 targ v(xdut.fb_b) val={vdd/2} rise=2
.meas tran q_m500ps integ i(vprobe) from=999n to=1200.5n
.meas tran err_m500ps param='abs(q_m500ps-pump_ua*1e-6*dt_m500ps)/abs(pump_ua*1e-6*dt_m500ps)*100'
.meas tran dt_p2ns trig v(xdut.ref_b) val={vdd/2} rise=3 targ v(xdut.fb_b) val={vdd/2} rise=3
.meas tran q_p2ns integ i(vprobe) from=1499n to=1702n
.meas tran err_p2ns param='abs(q_p2ns-pump_ua*1e-6*dt_p2ns)/abs(pump_ua*1e-6*dt_p2ns)*100'
.meas tran dt_m2ns trig v(xdut.ref_b) val={vdd/2} rise=4 targ v(xdut.fb_b) val={vdd/2} rise=4
.meas tran q_m2ns integ i(vprobe) from=1999n to=2202n
.meas tran err_m2ns param='abs(q_m2ns-pump_ua*1e-6*dt_m2ns)/abs(pump_ua*1e-6*dt_m2ns)*100'
.meas tran dt_p20ns trig v(xdut.ref_b) val={vdd/2} rise=5 targ v(xdut.fb_b) val={vdd/2} rise=5
.meas tran q_p20ns integ i(vprobe) from=2499n to=2720n
.meas tran err_p20ns param='abs(q_p20ns-pump_ua*1e-6*dt_p20ns)/abs(pump_ua*1e-6*dt_p20ns)*100'
.meas tran dt_m20ns trig v(xdut.ref_b) val={vdd/2} rise=6 targ v(xdut.fb_b) val={vdd/2} rise=6
.meas tran q_m20ns integ i(vprobe) from=2999n to=3220n
.meas tran err_m20ns param='abs(q_m20ns-pump_ua*1e-6*dt_m20ns)/abs(pump_ua*1e-6*dt_m20ns)*100'
.meas tran dt_p200ns trig v(xdut.ref_b) val={vdd/2} rise=7 targ v(xdut.fb_b) val={vdd/2} rise=7
.meas tran q_p200ns integ i(vprobe) from=3499n to=3900n
.meas tran err_p200ns param='abs(q_p200ns-pump_ua*1e-6*dt_p200ns)/abs(pump_ua*1e-6*dt_p200ns)*100'
.meas tran dt_m200ns trig v(xdut.ref_b) val={vdd/2} rise=8 targ v(xdut.fb_b) val={vdd/2} rise=8
.meas tran q_m200ns integ i(vprobe) from=3999n to=4400n
.meas tran err_m200ns param='abs(q_m200ns-pump_ua*1e-6*dt_m200ns)/abs(pump_ua*1e-6*dt_m200ns)*100'

* pumping currents in the middle of the 200 ns pulses
.meas tran i_up avg i(vprobe) from=3550n to=3650n
.meas tran i_dn avg i(vprobe) from=4050n to=4150n
.meas tran i_up_ua param='i_up*1e6'
.meas tran i_dn_ua param='-i_dn*1e6'
.meas tran q_plus_500ps_fc param='q_p500ps*1e15'
.meas tran q_minus_500ps_fc param='q_m500ps*1e15'
.meas tran error_pct param='max(max(max(max(max(max(max(err_p500ps, err_m500ps), err_p2ns), err_m2ns), err_p20ns), err_m20ns), err_p200ns), err_m200ns)'

.end
