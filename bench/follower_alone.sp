Follower loop gain on a bench bias and the pump's idle dump legs

* Supply and output level
VDD vdda 0 {vdd}
.param vout=0.35
VOUT cp_out 0 {vout}

* Bias from one pump unit each, 2.5 uA
IBIASP vbp 0 2.5u
XMPDIODE vbp vbp vdda vdda sg13_lv_pmos w=6u l=3u ng=1
IBIASN vdda vbn 2.5u
XMNDIODE vbn vbn 0 0 sg13_lv_nmos w=3.5u l=4u ng=1

* Pump legs at idle, both 20 uA currents steered to DUMP
XMPUP su vbp vdda vdda sg13_lv_pmos w=48u l=3u ng=8
XMPUO cp_out vdda su vdda sg13_lv_pmos w=4u l=0.13u ng=1
XMPUD dump 0 su vdda sg13_lv_pmos w=4u l=0.13u ng=1
XMNDN sd vbn 0 0 sg13_lv_nmos w=28u l=4u ng=8
XMNDO cp_out 0 sd 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMNDD dump vdda sd 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCDUMP dump 0 cparasitic C=10f
XCSU su 0 cparasitic C=5f
XCSD sd 0 cparasitic C=5f

* Follower on its own supply branch, so that the tail current can be read
VFOLLOWER vdda vdda_follower 0
xfollower vdda_follower 0 cp_out inn dump vbp follower

* Top-level OUT to INN wire, opened by the probe
XCWIRE dump 0 cparasitic C=10f
VPROBE inn dump dc 0 ac 1
IINJ 0 dump dc 0 ac 0

.control
* Tail headroom at the operating point
* XMPDIODE has the tail's finger, gate and source, so its saturation voltage is the tail's.
op
let tail_vds = v(vdda_follower) - v(xfollower.tail)
let tail_headroom_mv = (tail_vds - @n.xmpdiode.nsg13_lv_pmos[vdss])*1e3
let tail_ua = i(vfollower)*1e6
let dump_offset_mv = (v(dump) - v(cp_out))*1e3
print tail_headroom_mv tail_ua dump_offset_mv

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
.endc

.end
