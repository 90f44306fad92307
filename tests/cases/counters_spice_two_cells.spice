* swallow_counters as kit cells, from counters_spice_two_cells.v
.subckt counters VDDC VSS CLK RESETN PD HOLD REF UPDN CH6 CH5 CH4 CH3 CH2 CH1 CH0
+ DIV5 FB ARM LOCK
X_1_ _0_ REF VDDC VSS sg13g2_inv_1
Xstate_reg_0 FB state_reg_0_Q_N_open CLK _0_ CH3 VDDC VSS sg13g2_dfrbp_1
.ends counters
