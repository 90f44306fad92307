pd_current: supply current in power-down with the carrier stopped and REF running

.include ../spice/auric_pump.spice
.include ../build/counter/counters_gates.spice

* carrier stopped high (1) or low (0)
.param ck_high=1

* Power-up into power-down: supplies, bias and the high inputs ramp from 0 V in 200 ns.
* The operating point with the supplies up failed gmin and source stepping at slow, 1.05 V,
* -40 C, and where it converged it settled the floating ring nodes at one of several
* equilibria, so the run starts from every node at 0 V instead.
* The bias source has a supply of its own, so that its own 10 uA is not counted.
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vdd})
vbias_supply BIAS_SUPPLY 0 {vdd}
ibias BIAS_SUPPLY IBIAS pwl(0 0 200n 10u)

* power-down from time zero; the other inputs as the radio leaves them, through 1 kOhm
vhigh high_source 0 pwl(0 0 200n {vdd})
vlow low_source 0 0
rpd high_source PD 1k
rreset high_source RESETN 1k
rhold low_source HOLD 1k
vck ck_source 0 pwl(0 0 200n {ck_high*vdd})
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

.save i(vdda) i(vddd) v(IBIAS) v(xdut.vddc) v(xdut.po) v(xdut.po_clk) v(LOCK) v(xdut.xprescaler.n4)
.tran 10n 20u 0 10n uic

* five whole REF periods, from 15 us
* The ring nodes that float with CK stopped drift for tens of microseconds, and the current
* drifts with them, so the testbench also prints the current of 5 to 10 us and n4 at both ends.
.meas tran i_vdda avg i(vdda) from=15u to=20u
.meas tran i_vddd avg i(vddd) from=15u to=20u
.meas tran vdda_na param='-i_vdda*1e9'
.meas tran vddd_na param='-i_vddd*1e9'
.meas tran supply_na param='vdda_na+vddd_na'

.meas tran i_early avg par('-i(vdda)-i(vddd)') from=5u to=10u
.meas tran early_na param='i_early*1e9'

* bias pin shunted, the counters' rail, the PO tap's input n4 and the PO outputs as shares of VDD
.meas tran ibias_v avg v(IBIAS) from=15u to=20u
.meas tran ibias_mv param='ibias_v*1e3'
.meas tran vddc_v avg v(xdut.vddc) from=15u to=20u
.meas tran n4_early find v(xdut.xprescaler.n4) at=10u
.meas tran n4_late find v(xdut.xprescaler.n4) at=20u
.meas tran n4_early_frac param='n4_early/vdd'
.meas tran n4_frac param='n4_late/vdd'
.meas tran po_v avg v(xdut.po) from=15u to=20u
.meas tran po_frac param='po_v/vdd'
.meas tran po_clk_v avg v(xdut.po_clk) from=15u to=20u
.meas tran po_clk_frac param='po_clk_v/vdd'
.meas tran lock_max max v(LOCK) from=15u to=20u
.meas tran lock_frac param='lock_max/vdd'

.end
