// the two-cell case cut short inside a cell
module swallow_counters(clk, resetn, pd, hold, refclk, updn, ch, div5, fb, arm, lock);
  input clk;
  wire clk;
  input resetn;
  wire resetn;
  input pd;
  input hold;
  input refclk;
  input updn;
  input [6:0] ch;
  wire [6:0] ch;
  output div5;
  output fb;
  wire fb;
  output arm;
  output lock;
  wire _0_;
  wire [1:0] state;
  sg13g2_inv_1 _1_ (
    .A(refclk),
    .Y(_0_)
  );
  sg13g2_dfrbp_1 \state_reg[0] (
    .CLK(clk),
    .D(_0_),
