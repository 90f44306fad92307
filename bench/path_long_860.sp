path_long_860: two whole compare cycles at N = 860, locked to the reference

.include ../spice/auric_pump.spice
.include ../spice/counters_cosim.spice
.include ../spice/loop_filter.spice
.include path_core.inc

* carrier at N times the reference, so every compare sees the same small phase error
.param channel=0
.param f_carrier=860e6
.param counters_delay=1p
.param cycles={2*860+150}
.param t_ref=105.2n

.end
