// Test case: the gate-level sequencer with one phase driven by an assign, which the XSPICE copy must refuse.

module seq(clk_vco, rst_n, ph_chg, ph_shr, ph_dis, clk_out);
  input clk_vco;
  wire clk_vco;
  input rst_n;
  wire rst_n;
  output ph_chg;
  wire ph_chg;
  output ph_shr;
  wire ph_shr;
  output ph_dis;
  wire ph_dis;
  output clk_out;
  wire clk_out;
  wire q1;
  assign ph_chg = q1;
  sky130_fd_sc_hd__clkinv_1 _0_ (
    .A(q1),
    .Y(spare)
  );
  sky130_fd_sc_hd__nor2b_1 _1_ (
    .A(clk_out),
    .B_N(q1),
    .Y(ph_dis)
  );
  sky130_fd_sc_hd__and2_0 _2_ (
    .A(q1),
    .B(clk_out),
    .X(ph_shr)
  );
  sky130_fd_sc_hd__dfstp_1 _3_ (
    .CLK(clk_vco),
    .D(clk_out),
    .Q(q1),
    .SET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _4_ (
    .CLK(clk_vco),
    .D(ph_chg),
    .Q(clk_out),
    .RESET_B(rst_n)
  );
endmodule
