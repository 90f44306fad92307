* auric_pump compare and charge path

* PFD, test switches, pump and follower, behind matched REF and FB buffers
.subckt charge_path VDDA VDDD VSS REF FB IBIAS RESETN TM_UP TM_DN TM_MEAS CP_OUT TEST
xref_buf REF_B REF VDDD VSS sg13g2_buf_2
xfb_buf FB_B FB VDDD VSS sg13g2_buf_2
xpfd VDDA VSS REF_B FB_B RESETN TM_MEAS TM_UP TM_DN UP UPB DN DNB pfd
xtest_switch VDDA VSS TM_MEAS UP UPB DN DNB SU SD TEST GUO GUD GDO GDD test_switch
* bias loop closed here, diode node to VBP, so a testbench can open it at this wire
xpump VDDA VSS IBIAS TM_MEAS GUO GUD GDO GDD SU SD CP_OUT TEST DUMP VBP VBP VBN pump
* unity gain closed here, so a testbench can open the loop at this wire
xfollower VDDA VSS CP_OUT DUMP DUMP VBP follower
.ends charge_path
