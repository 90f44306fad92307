charge_settled: share of a 2 ns compare's charge at the output within 10 ns, output held at 0.35 V

.include ../spice/charge_path.spice
.include charge_settled.inc

* output held at 0.35 V, and the source's current is the pump's output
vload CP_OUT 0 0.35

.end
