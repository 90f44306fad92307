// a gate-level netlist of swallow_counters whose outputs are tied low
module swallow_counters (clk, resetn, ch, div5, fb);
  input clk;
  input resetn;
  input [6:0] ch;
  output div5;
  output fb;
  sg13g2_tielo tie_div5 (.L_LO(div5));
  sg13g2_tielo tie_fb (.L_LO(fb));
endmodule
