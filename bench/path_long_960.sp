path_long_960: two whole compare cycles at N = 960, locked to the reference

.include ../spice/auric_pump.spice
.include ../spice/counters_cosim.spice
.include ../spice/loop_filter.spice
.include path_core.inc

* carrier at N times the reference, so every compare sees the same small phase error
.param channel=100
.param f_carrier=960e6
.param counters_delay=1p
.param cycles={2*960+150}
.param t_ref=94n

.end
