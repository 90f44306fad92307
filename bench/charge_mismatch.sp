charge_mismatch: charge of the +500 ps and -500 ps compares, output held at 0.35 V

.include ../spice/charge_path.spice

* supplies and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
ibias VDDA IBIAS 10u

* REF and FB: 200 ps edges through 1 kOhm
* REF leads by 500 ps at 300 ns and FB leads by 500 ps at 600 ns
vref ref_source 0 pwl(0 0 300n 0 300.2n {vdd} 550n {vdd} 550.2n 0 600.5n 0 600.7n {vdd})
rref ref_source REF 1k
vfb fb_source 0 pwl(0 0 300.5n 0 300.7n {vdd} 550n {vdd} 550.2n 0 600n 0 600.2n {vdd})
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
vload CP_OUT 0 0.35

.param pump_ua=20
.tran 20p 801n 0 200p

* phase error at the PFD pins and the charge of each compare, with 200 ns for its settling
.meas tran dt_plus trig v(xdut.ref_b) val={vdd/2} rise=1 targ v(xdut.fb_b) val={vdd/2} rise=1
.meas tran q_plus integ i(vload) from=299n to=500.5n
.meas tran err_plus param='abs(q_plus-pump_ua*1e-6*dt_plus)/abs(pump_ua*1e-6*dt_plus)*100'
.meas tran dt_minus trig v(xdut.ref_b) val={vdd/2} rise=2 targ v(xdut.fb_b) val={vdd/2} rise=2
.meas tran q_minus integ i(vload) from=599n to=800.5n
.meas tran err_minus param='abs(q_minus-pump_ua*1e-6*dt_minus)/abs(pump_ua*1e-6*dt_minus)*100'

* REF to FB skew at the PFD outputs, from the buffer inputs as in pfd_timing
.meas tran pins_plus trig v(REF) val={vdd/2} rise=1 targ v(FB) val={vdd/2} rise=1
.meas tran outputs_plus trig v(xdut.up) val={vdd/2} rise=1 targ v(xdut.dn) val={vdd/2} rise=1
.meas tran pins_minus trig v(REF) val={vdd/2} rise=2 targ v(FB) val={vdd/2} rise=2
.meas tran outputs_minus trig v(xdut.up) val={vdd/2} rise=2 targ v(xdut.dn) val={vdd/2} rise=2
.meas tran skew_ps param='(outputs_plus-pins_plus+outputs_minus-pins_minus)/2*1e12'

* figures
.meas tran q_plus_fc param='q_plus*1e15'
.meas tran q_minus_fc param='q_minus*1e15'
.meas tran error_pct param='max(err_plus, err_minus)'

.end
