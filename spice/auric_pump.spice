* auric_pump macro

.include charge_path.spice

* The counters are a subcircuit "counters" that each testbench takes from counters_cosim.spice
* (RTL through d_cosim) or from the kit-cell netlist of their synthesis (transistors).

.subckt auric_pump VDDA VDDD VSS CK REF IBIAS RESETN CH6 CH5 CH4 CH3 CH2 CH1 CH0
+ TM_UP TM_DN TM_MEAS PD HOLD LOCK CP_OUT TEST

* mode gates: PD's inverse, and PD held a little longer for the counters, so that their reset
* outlasts the return of their switched rail
xpd_inv PDB PD VDDD VSS sg13g2_inv_1
xpd_late PD_LATE PD VDDD VSS sg13g2_dlygate4sd3_1

* counters' supply, cut in power-down
xheader VDDD VSS PD VDDC counter_header

* prescaler and its clock buffer
xprescaler VDDA VSS CK DIV5 PO PD prescaler
xpo_buf PO_CLK PO VDDD VSS sg13g2_buf_2
* counters' clock tree and flip-flop clock pins, estimated
xpo_load PO_CLK VSS cparasitic c=30f

* pulse-swallow counters on the switched rail
xcounters VDDC VSS PO_CLK RESETN PD_LATE HOLD REF_C UPDN CH6 CH5 CH4 CH3 CH2 CH1 CH0
+ DIV5_Q FB_Q ARM_Q LOCK_Q counters

* Outputs of the switched rail, forced in power-down so that no input on the unswitched side
* floats. Each gate's forcing input holds its output stage whatever the other input does.
* DIV5 is forced high, not low: with the modulus switch closed, CK stopped high and the
* decision node floating at mid-rail, the modulus stage conducts from rail to rail.
xdiv5_gate DIV5 DIV5_Q PD VDDD VSS sg13g2_or2_1
xarm_gate ARM ARM_Q PDB VDDD VSS sg13g2_and2_1
xlock_gate LOCK LOCK_Q PDB VDDD VSS sg13g2_and2_1

* compare and charge
xcharge VDDA VDDD VSS REF FB_Q ARM PD IBIAS RESETN TM_UP TM_DN TM_MEAS CP_OUT TEST REF_C UPDN
+ charge_path

.ends auric_pump
