path_860: divide by 860 across reload and handover, one compare

.include ../spice/auric_pump.spice
.include ../spice/counters_cosim.spice
.include ../spice/loop_filter.spice
.include path_core.inc

* channel, carrier, counters' delay, run length and the reference edge
.param channel=0
.param f_carrier=1e9
.param counters_delay=1p
.param cycles=300
.param t_ref=90.15n

.end
