cp_leakage: current into CP_OUT in power-down and in hold

.include ../spice/charge_path.spice

* output level, and the mode: 0 power-down with DUMP started at VSS, 1 power-down with DUMP
* started at VDDA, 2 hold (PD low, ARM low, bias running)
* Each mode runs on its own: with all three in one deck the operating point at slow, 1.05 V,
* -40 C failed gmin and source stepping and the transient op, while each alone converges.
.param vout=0.35
.param mode=0
.param pd_level={mode < 1.5 ? vdd : 0}
.param dump_start={mode < 0.5 ? 0 : (mode < 1.5 ? vdd : vout)}

* supplies, bias and PD ramp up together from 0 V in 200 ns, and the bias source keeps running
* in power-down. From the supplies up, the operating point at slow, 1.05 V, -40 C failed
* ("trouble with node ibias") once the pump was changed, so the run powers up instead.
vdda VDDA 0 pwl(0 0 200n {vdd})
vddd VDDD 0 pwl(0 0 200n {vdd})
ibias VDDA IBIAS pwl(0 0 200n 10u)

* PD from time zero in power-down; in hold RESETN is released at 400 ns with ARM low, as the
* counters leave it while HOLD is high
vpd pd_source 0 pwl(0 0 200n {pd_level})
rpd pd_source PD 1k
vreset reset_source 0 pwl(0 0 200n {vdd-pd_level} 400n {vdd-pd_level} 400.2n {vdd})
rreset reset_source RESETN 1k
vlow low_source 0 0
rref low_source REF 1k
rfb low_source FB 1k
rarm low_source ARM 1k
vtm_up TM_UP 0 0
vtm_dn TM_DN 0 0
vtm_meas TM_MEAS 0 0

xdut VDDA VDDD 0 REF FB ARM PD IBIAS RESETN TM_UP TM_DN TM_MEAS CP_OUT TEST REF_C UPDN charge_path
.ic v(xdut.dump)={dump_start}
* The run starts from these levels and 0 V elsewhere, with no operating point.

* CP_OUT held, TEST tied to VSS
vout CP_OUT 0 {vout}
vtest TEST 0 0

.save i(vout) v(xdut.dump) v(xdut.up) v(xdut.dn) v(IBIAS)
.tran 10n 10u uic

* current into CP_OUT, positive into the loop filter, from 6 us on
* DUMP falls at once in power-down. The follower's inner nodes, which couple into CP_OUT through
* its input gate, follow over several microseconds, so their current decays as about 1/t.
.meas tran i_cp avg i(vout) from=6u to=10u
.meas tran cp_na param='i_cp*1e9'
.meas tran leak_na param='abs(cp_na)'

* the window's halves, to show how far the current has settled
.meas tran i_early avg i(vout) from=6u to=8u
.meas tran i_late avg i(vout) from=8u to=10u
.meas tran drift_na param='(i_late-i_early)*1e9'

* where DUMP sits, the PFD idle, and IBIAS
.meas tran dump_v find v(xdut.dump) at=10u
.meas tran up_max max v(xdut.up) from=6u to=10u
.meas tran dn_max max v(xdut.dn) from=6u to=10u
.meas tran drive_max_frac param='max(up_max, dn_max)/vdd'
.meas tran ibias_v find v(IBIAS) at=10u
.meas tran ibias_mv param='ibias_v*1e3'

.end
