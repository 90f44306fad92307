charge_settled_filter: share of a 2 ns compare's charge within 10 ns, into the loop filter

.include ../spice/charge_path.spice
.include ../spice/loop_filter.spice
.include charge_settled.inc

* loop filter behind a current probe, precharged to 0.35 V
vload CP_OUT cp_filter 0
xfilter cp_filter VCTRL 0 loop_filter
.ic v(cp_filter)=0.35 v(xfilter.n1)=0.35 v(VCTRL)=0.35

.end
