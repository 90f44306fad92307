* Settled share of two 2 ns compares

* supplies and bias
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
ibias VDDA IBIAS 10u

* REF and FB: 200 ps edges through 1 kOhm
* REF leads by 2 ns at 300 ns and FB leads by 2 ns at 800 ns. Both fall between the compares,
* so that each charge window holds one compare and nothing else.
vref ref_source 0 pwl(0 0 300n 0 300.2n {vdd} 650n {vdd} 650.2n 0 802n 0 802.2n {vdd})
rref ref_source REF 1k
vfb fb_source 0 pwl(0 0 302n 0 302.2n {vdd} 650n {vdd} 650.2n 0 800n 0 800.2n {vdd})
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

* window starts, before the earlier edge of each compare
.csparam supply={vdd}
.csparam plus_start=299n
.csparam minus_start=799n

.control
save i(vload) v(xdut.ref_b) v(xdut.fb_b)
tran 20p 1110n 0 200p

* later PFD edge of each compare
let half = supply/2
meas tran ref_plus when v(xdut.ref_b)=$&half rise=1
meas tran fb_plus when v(xdut.fb_b)=$&half rise=1
meas tran ref_minus when v(xdut.ref_b)=$&half rise=2
meas tran fb_minus when v(xdut.fb_b)=$&half rise=2
let plus_late = fb_plus
if ref_plus > fb_plus
  let plus_late = ref_plus
end
let minus_late = fb_minus
if ref_minus > fb_minus
  let minus_late = ref_minus
end

* charge within 10 ns of the later edge and within 300 ns, where the tail has long gone
let plus_settled_end = plus_late + 10n
let plus_total_end = plus_late + 300n
let minus_settled_end = minus_late + 10n
let minus_total_end = minus_late + 300n
meas tran q_plus_settled integ i(vload) from=$&plus_start to=$&plus_settled_end
meas tran q_plus integ i(vload) from=$&plus_start to=$&plus_total_end
meas tran q_minus_settled integ i(vload) from=$&minus_start to=$&minus_settled_end
meas tran q_minus integ i(vload) from=$&minus_start to=$&minus_total_end

* shares in percent, and the worse of the two signs
let q_plus_fc = q_plus*1e15
let q_minus_fc = q_minus*1e15
let plus_pct = q_plus_settled/q_plus*100
let minus_pct = q_minus_settled/q_minus*100
let settled_pct = plus_pct
if minus_pct < plus_pct
  let settled_pct = minus_pct
end
print q_plus_fc q_minus_fc plus_pct minus_pct settled_pct
quit
.endc
