// a gate-level netlist cut short in the middle of a cell
module swallow_counters (clk, resetn, ch, div5, fb);
  input clk;
  input resetn;
  input [6:0] ch;
  output div5;
  output fb;
  sg13g2_dfrbpq_1 _10_ (
    .CLK(clk),
    .D(
