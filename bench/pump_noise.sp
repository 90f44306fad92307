pump_noise: output current noise with a source steered to CP_OUT

* Supply and bias
VDD vdda 0 dc {vdd} ac 1
IBIAS vdda ibias 10u

* Steering gates at static rail levels
* upon=1 steers the UP source to CP_OUT and the DN sink to DUMP; upon=0 the reverse.
.param upon=1
VGUO guo 0 {vdd*(1-upon)}
VGUD gud 0 {vdd*upon}
VGDO gdo 0 {vdd*(1-upon)}
VGDD gdd 0 {vdd*upon}

* Normal mode, test pin on its pad
VTM tm_meas 0 0
CTEST_PAD test 0 1p
RTEST_PAD test 0 10meg

* Output held at 0.35 V; the transresistor reads its current as a voltage of 1 V per A
VCP cp_node 0 0.35
VSENSE cp_out cp_node 0
HSENSE i_out 0 VSENSE 1

xpump vdda 0 ibias 0 tm_meas guo gud gdo gdd su sd cp_out test dump vbp vbp vbn pump
xfollower vdda 0 cp_out dump dump vbp follower

.options sparse

.control
set wr_singlescale
set wr_vecnames

* Sum every device's noise into the output current, UP on
noise v(i_out) VDD dec 10 1k 100meg
setplot noise1
let up_pa = onoise_spectrum*1e12
* .meas can't read a noise plot; points 20 and 30 are 100 kHz and 1 MHz
let up_noise_pa_100k = up_pa[20]
let up_noise_pa_1m = up_pa[30]
let check_khz = frequency[20]/1e3
print check_khz up_noise_pa_100k up_noise_pa_1m

* Repeat with DN on
alterparam upon=0
reset
noise v(i_out) VDD dec 10 1k 100meg
setplot noise3
let dn_pa = onoise_spectrum*1e12
let dn_noise_pa_100k = dn_pa[20]
let dn_noise_pa_1m = dn_pa[30]
print dn_noise_pa_100k dn_noise_pa_1m
wrdata pump_noise.dat noise1.up_pa dn_pa
quit
.endc

.end
