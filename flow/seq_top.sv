// seq_top: the sequencer with its CLK pin buffer, as placed on the chip.
module seq_top (
  input  logic clk_vco,
  input  logic rst_n,
  output logic ph_chg,
  output logic ph_shr,
  output logic ph_dis,
  output logic clk
);

  logic clk_out;

  seq sequencer (
    .clk_vco(clk_vco),
    .rst_n  (rst_n),
    .ph_chg (ph_chg),
    .ph_shr (ph_shr),
    .ph_dis (ph_dis),
    .clk_out(clk_out)
  );

  sky130_fd_sc_hd__buf_1 clk_buffer (
    .A(clk_out),
    .X(clk)
  );

endmodule
