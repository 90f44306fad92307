path_915: divide by 915 across reload and handover, one compare

.include ../spice/auric_pump.spice
.include ../spice/counters_cosim.spice
.include ../spice/loop_filter.spice
.include path_core.inc

* channel, carrier, counters' delay, run length and the reference edge
.param channel=55
.param f_carrier=915e6
.param counters_delay=1p
.param cycles=300
.param t_ref=98.7n

.end
