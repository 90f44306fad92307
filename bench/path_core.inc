* Whole-path testbench body

* derived timing
.param t_ck={1/f_carrier}
.param t_stop={cycles*t_ck}
.param t_reset={12*t_ck}
.csparam power_from={t_reset}
.csparam power_to={t_stop}
.csparam supply={vdd}
.param ch_bit6={floor(channel/64)-2*floor(channel/128)}
.param ch_bit5={floor(channel/32)-2*floor(channel/64)}
.param ch_bit4={floor(channel/16)-2*floor(channel/32)}
.param ch_bit3={floor(channel/8)-2*floor(channel/16)}
.param ch_bit2={floor(channel/4)-2*floor(channel/8)}
.param ch_bit1={floor(channel/2)-2*floor(channel/4)}
.param ch_bit0={channel-2*floor(channel/2)}

* supplies
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}

* carrier: 40 ps edges through 1 kOhm, 45% high at mid-rail
vck ck_source 0 pulse(0 {vdd} {t_ck/2} 40p 40p {0.45*t_ck-40p} {t_ck})
rck ck_source CK 1k

* reference: 1 MHz with 200 ps edges through 1 kOhm
vref ref_source 0 pulse(0 {vdd} {t_ref} 200p 200p 500n 1u)
rref ref_source REF 1k

* reset held while the ring flushes in divide-by-4
vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset+200p} {vdd})
rreset reset_source RESETN 1k

* bias current from the bench
ibias VDDA IBIAS 10u

* channel word, test and mode pins, static
vch6 CH6 0 {vdd*ch_bit6}
vch5 CH5 0 {vdd*ch_bit5}
vch4 CH4 0 {vdd*ch_bit4}
vch3 CH3 0 {vdd*ch_bit3}
vch2 CH2 0 {vdd*ch_bit2}
vch1 CH1 0 {vdd*ch_bit1}
vch0 CH0 0 {vdd*ch_bit0}
vtm_up TM_UP 0 0
vtm_dn TM_DN 0 0
vtm_meas TM_MEAS 0 0
vpd PD 0 0
vhold HOLD 0 0

* test pin parked on the tester's pad capacitance
ctest_pad TEST 0 1p
rtest_pad TEST 0 10meg

xdut VDDA VDDD 0 CK REF IBIAS RESETN CH6 CH5 CH4 CH3 CH2 CH1 CH0
+ TM_UP TM_DN TM_MEAS PD HOLD LOCK CP_OUT TEST auric_pump

* ring started from one legal one-token state
* The operating point of the dynamic ring has no single answer, and the state that it picked moved PO,
* and with it FB, by whole carrier cycles from one build to the next. prescaler_start covers wrong states.
.ic v(xdut.xprescaler.n0)={vdd} v(xdut.xprescaler.n1)=0 v(xdut.xprescaler.n2)={vdd}
+ v(xdut.xprescaler.n3)=0 v(xdut.xprescaler.n4)=0

* loop filter behind a current probe, precharged to mid-range
vprobe CP_OUT cp_filter 0
xfilter cp_filter VCTRL 0 loop_filter
.ic v(cp_filter)=0.35 v(xfilter.n1)=0.35 v(VCTRL)=0.35

.tran 10p {t_stop}

.control
save v(CK) v(xdut.po_clk) v(xdut.div5) v(xdut.xprescaler.n1) v(xdut.xcharge.ref_b) v(xdut.xcharge.fb_b)
save v(RESETN) i(vprobe) i(vdda) i(vddd) i(vck) v(ck_source)
run

* power after reset: VDDA, VDDD and the carrier source
let carrier_watts = -v(ck_source)*i(vck)
meas tran vdda_current avg i(vdda) from=$&power_from to=$&power_to
meas tran vddd_current avg i(vddd) from=$&power_from to=$&power_to
meas tran carrier_power avg carrier_watts from=$&power_from to=$&power_to
let vdda_uw = -vdda_current*supply*1e6
let vddd_uw = -vddd_current*supply*1e6
let carrier_uw = carrier_power*1e6
let analog_uw = vdda_uw + carrier_uw
print vdda_uw vddd_uw carrier_uw analog_uw

* waveforms for the division and charge checks
* The decision half period is the CK-high phase in which n1, the stage before the modulus switch, falls.
let resetn = v(RESETN)
let ck = v(CK)
let po = v(xdut.po_clk)
let div5 = v(xdut.div5)
let decision = v(xdut.xprescaler.n1)
let ref_pfd = v(xdut.xcharge.ref_b)
let fb_pfd = v(xdut.xcharge.fb_b)
let cp_current = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata path.dat resetn ck po div5 decision ref_pfd fb_pfd cp_current
quit
.endc
