pd_current: supply current in power-down with the carrier stopped and REF running

.include ../spice/auric_pump.spice
.include ../build/counter/counters_gates.spice

* carrier stopped high (1) or low (0)
.param ck_high=1

* supplies; the bias source has a supply of its own, so that its own 10 uA is not counted
vdda VDDA 0 {vdd}
vddd VDDD 0 {vdd}
vbias_supply BIAS_SUPPLY 0 {vdd}
ibias BIAS_SUPPLY IBIAS 10u

* power-down from time zero; the other inputs as the radio leaves them, through 1 kOhm
vhigh high_source 0 {vdd}
vlow low_source 0 0
rpd high_source PD 1k
rreset high_source RESETN 1k
rhold low_source HOLD 1k
vck ck_source 0 {ck_high*vdd}
rck ck_source CK 1k
rch6 low_source CH6 1k
rch5 low_source CH5 1k
rch4 low_source CH4 1k
rch3 low_source CH3 1k
rch2 low_source CH2 1k
rch1 low_source CH1 1k
rch0 low_source CH0 1k
rtm_up low_source TM_UP 1k
rtm_dn low_source TM_DN 1k
rtm_meas low_source TM_MEAS 1k

* reference running, 200 ps edges through 1 kOhm
vref ref_source 0 pulse(0 {vdd} 500n 200p 200p 500n 1u)
rref ref_source REF 1k

* CP_OUT held at mid-range, TEST on the tester's pad
vcp CP_OUT 0 0.35
ctest_pad TEST 0 1p
rtest_pad TEST 0 10meg

xdut VDDA VDDD 0 CK REF IBIAS RESETN CH6 CH5 CH4 CH3 CH2 CH1 CH0
+ TM_UP TM_DN TM_MEAS PD HOLD LOCK CP_OUT TEST auric_pump

.save i(vdda) i(vddd) v(IBIAS) v(xdut.vddc) v(xdut.po) v(xdut.po_clk) v(LOCK)
.tran 10n 3u 0 10n

* two whole REF periods, from 1 us
.meas tran i_vdda avg i(vdda) from=1u to=3u
.meas tran i_vddd avg i(vddd) from=1u to=3u
.meas tran vdda_na param='-i_vdda*1e9'
.meas tran vddd_na param='-i_vddd*1e9'
.meas tran supply_na param='vdda_na+vddd_na'

* bias pin shunted, the counters' rail, and the PO tap and its buffer's output as shares of VDD
.meas tran ibias_v avg v(IBIAS) from=1u to=3u
.meas tran ibias_mv param='ibias_v*1e3'
.meas tran vddc_v avg v(xdut.vddc) from=1u to=3u
.meas tran po_v avg v(xdut.po) from=1u to=3u
.meas tran po_frac param='po_v/vdd'
.meas tran po_clk_v avg v(xdut.po_clk) from=1u to=3u
.meas tran po_clk_frac param='po_clk_v/vdd'
.meas tran lock_max max v(LOCK) from=1u to=3u
.meas tran lock_frac param='lock_max/vdd'

.end
