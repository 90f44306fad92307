Follower loop gain

* Supply, bias and output level
VDD vdda 0 {vdd}
IBIAS vdda ibias 10u
.param vout=0.35
VOUT cp_out 0 {vout}

* Pump idle, both currents steered to DUMP
VGUO guo 0 {vdd}
VGUD gud 0 0
VGDO gdo 0 0
VGDD gdd 0 {vdd}
* Normal mode, test pin on its pad
VTM tm_meas 0 0
CTEST_PAD test 0 1p
RTEST_PAD test 0 10meg
xpump vdda 0 ibias 0 tm_meas guo gud gdo gdd su sd cp_out test dump vbp vbp vbn pump
* Follower on its own supply branch, so that the tail current can be read
VFOLLOWER vdda vdda_follower 0
xfollower vdda_follower 0 cp_out inn dump vbp follower

* One tail finger on VBP, drain on VSS
* Its saturation voltage is the tail's, because both share gate, source and
* geometry, and it keeps its name when the follower is extracted and renumbered.
XMPTAILCOPY 0 vbp vdda vdda sg13_lv_pmos w=6u l=3u ng=1

* Top-level OUT to INN wire, opened by the probe
XCWIRE dump 0 cparasitic C=10f
VPROBE inn dump dc 0 ac 1
IINJ 0 dump dc 0 ac 0

.control
* Tail headroom at the operating point
op
let tail_vds = v(vdda_follower) - v(xfollower.tail)
let tail_headroom_mv = (tail_vds - @n.xmptailcopy.nsg13_lv_pmos[vdss])*1e3
let tail_ua = i(vfollower)*1e6
print tail_headroom_mv tail_ua

* Tail current from an output of 0.3 V to 0.4 V
dc vout 0.3 0.4 0.1
let tail_current_change_pct = (i(vfollower)[1]/i(vfollower)[0] - 1)*100
print tail_current_change_pct

* Inject a voltage
ac dec 20 1 10g
let tv = -v(dump)/v(inn)

* Inject a current
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 10g
let ti = (1 + i(vprobe))/(-i(vprobe))

* Combine the two (Tian)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = vdb(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf_hz
meas ac dc_loop_gain_db find loop_db at=1
let unity_gain_mhz = ugf_hz/1e6
let phase_margin_deg = 180 + phase_at_ugf
print unity_gain_mhz phase_margin_deg

* Write the loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat loop_db loop_deg
.endc

.end
