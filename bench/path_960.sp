path_960: divide by 960 across reload and handover, one compare

.include ../spice/auric_pump.spice
.include ../spice/counters_cosim.spice
.include ../spice/loop_filter.spice
.include path_core.inc

* channel, carrier, counters' delay, run length and the reference edge
.param channel=100
.param f_carrier=1e9
.param counters_delay=1.5n
.param cycles=300
.param t_ref=96.65n

.end
