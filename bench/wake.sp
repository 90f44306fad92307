wake: compares after power-down until their charge has settled

.include ../spice/charge_path.spice

* PD falls at t_wake with the counters still holding ARM low; ARM rises 200 ns later.
* Compare k comes k us after PD falls: REF leads by 5 ns for odd k, FB for even k.
.param t_wake=1u
.param t_arm={t_wake+200n}
.param t_odd={t_wake+1u}
.param t_even={t_wake+2u}
.param t_stop={t_wake+15.5u}
.csparam twake={t_wake}

* supplies and bias ramp up together in power-down, and the bias source runs through it
* The operating point in power-down failed gmin and source stepping and the transient op at
* slow, 1.05 V, -40 C, so the run starts from every source at 0 V.
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vdd})
ibias VDDA IBIAS pwl(0 0 200n 10u)

* power-down from time zero, released at t_wake
vpd pd_source 0 pwl(0 0 200n {vdd} {t_wake} {vdd} {t_wake+200p} 0)
rpd pd_source PD 1k
varm arm_source 0 pwl(0 0 {t_arm} 0 {t_arm+100p} {vdd})
rarm arm_source ARM 1k
vreset reset_source 0 pwl(0 0 200n {vdd})
rreset reset_source RESETN 1k

* REF and FB: two trains each, one for odd and one for even compares, 250 ns high, 200 ps edges
vref_odd ref_mid 0 pulse(0 {vdd} {t_odd} 200p 200p 250n 2u)
vref_even ref_source ref_mid pulse(0 {vdd} {t_even+5n} 200p 200p 250n 2u)
rref ref_source REF 1k
vfb_odd fb_mid 0 pulse(0 {vdd} {t_odd+5n} 200p 200p 250n 2u)
vfb_even fb_source fb_mid pulse(0 {vdd} {t_even} 200p 200p 250n 2u)
rfb fb_source FB 1k

vtm_up TM_UP 0 0
vtm_dn TM_DN 0 0
vtm_meas TM_MEAS 0 0
ctest_pad TEST 0 1p
rtest_pad TEST 0 10meg

xdut VDDA VDDD 0 REF FB ARM PD IBIAS RESETN TM_UP TM_DN TM_MEAS CP_OUT TEST REF_C UPDN charge_path

* output held at 0.35 V
vprobe CP_OUT 0 0.35

.save i(vprobe) v(xdut.vbn) v(xdut.vbp) v(xdut.dump)
.tran 50p {t_stop} 0 1n

.control
run

* charge of each compare, from 20 ns before it to 400 ns after
let charge = vector(16)*0
let k = 1
while k < 16
  let t_from = twake + k*1e-6 - 20e-9
  let t_to = t_from + 420e-9
  meas tran q_k integ i(vprobe) from=$&t_from to=$&t_to
  let charge[k] = q_k
  let k = k + 1
end

* last compare of each sign as the steady value; walk back while within 2% of it
let steady_plus = charge[15]
let steady_minus = charge[14]
let first_settled = 1
let settled = 1
let k = 13
while k > 0
  let steady = steady_minus
  if k - 2*floor(k/2) > 0.5
    let steady = steady_plus
  end
  if abs(charge[k] - steady) > 0.02*abs(steady)
    if settled > 0.5
      let first_settled = k + 1
      let settled = 0
    end
  end
  let k = k - 1
end

let wake_us = first_settled
let first_plus_fc = charge[1]*1e15
let first_minus_fc = charge[2]*1e15
let steady_plus_fc = steady_plus*1e15
let steady_minus_fc = steady_minus*1e15
let first_error_pct = abs(charge[1] - steady_plus)/abs(steady_plus)*100
print wake_us first_plus_fc first_minus_fc steady_plus_fc steady_minus_fc first_error_pct
quit
.endc

.end
