* auric_pump compare and charge path

* Input gates, matched buffers, PFD, test switches, pump and follower
.subckt charge_path VDDA VDDD VSS REF FB ARM PD IBIAS RESETN TM_UP TM_DN TM_MEAS CP_OUT TEST
+ REF_C UPDN

* REF and FB stopped at the input in power-down, through one gate type
xpd_inv PDB PD VDDD VSS sg13g2_inv_1
xref_gate REF_G REF PDB VDDD VSS sg13g2_and2_1
xfb_gate FB_G FB PDB VDDD VSS sg13g2_and2_1

* counters' REF leg, ahead of the matched buffers; FB's gate carries its twin as a dummy load
xref_leg REF_C REF_G VDDD VSS sg13g2_buf_1
xfb_dummy FB_DUMMY FB_G VDDD VSS sg13g2_buf_1

xref_buf REF_B REF_G VDDD VSS sg13g2_buf_2
xfb_buf FB_B FB_G VDDD VSS sg13g2_buf_2
xpfd VDDA VSS REF_B FB_B RESETN ARM PD TM_MEAS TM_UP TM_DN UP UPB DN DNB pfd

* lock detector's view of the compare
xlock_or UPDN UP DN VDDD VSS sg13g2_or2_1

xtest_switch VDDA VSS TM_MEAS PD UP UPB DN DNB SU SD TEST GUO GUD GDO GDD test_switch
* bias loop closed here (VBP_DIODE on VBP), so a testbench can open it at this wire
xpump VDDA VSS IBIAS PD TM_MEAS GUO GUD GDO GDD SU SD CP_OUT TEST DUMP VBP VBP VBN pump
* unity gain closed here, so a testbench can open the loop at this wire
xfollower VDDA VSS CP_OUT DUMP DUMP VBP follower
.ends charge_path
