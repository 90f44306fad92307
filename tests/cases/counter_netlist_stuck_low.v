// a gate-level netlist of swallow_counters whose outputs are tied low
module swallow_counters (clk, resetn, pd, hold, refclk, updn, ch, div5, fb, arm, lock);
  input clk;
  input resetn;
  input pd;
  input hold;
  input refclk;
  input updn;
  input [6:0] ch;
  output div5;
  output fb;
  output arm;
  output lock;
  sg13g2_tielo tie_div5 (.L_LO(div5));
  sg13g2_tielo tie_fb (.L_LO(fb));
  sg13g2_tielo tie_arm (.L_LO(arm));
  sg13g2_tielo tie_lock (.L_LO(lock));
endmodule
