// seq: phase sequencer of the Eldtick frequency-locked oscillator.
// A two-bit Johnson counter clocked by the 400 kHz VCO steps through the
// states 00, 01, 11, 10, so each full cycle takes four VCO periods.
// The states decode into the charge, share and discharge phases, and bit q0
// gives the 100 kHz output clock.
// The asynchronous active-low reset holds the counter in the discharge state 10.
module seq (
  input  logic clk_vco,  // VCO clock, 400 kHz
  input  logic rst_n,    // asynchronous reset, active low
  output logic ph_chg,   // charge phase: states 00 and 01
  output logic ph_shr,   // share phase: state 11
  output logic ph_dis,   // discharge phase: state 10 (also in reset)
  output logic clk_out   // output clock = q0, 100 kHz, low in reset
);

  logic q1, q0;

  // Johnson counter: next q1 = q0, next q0 = ~q1.
  always_ff @(posedge clk_vco or negedge rst_n) begin
    if (!rst_n) begin
      q1 <= 1'b1;
      q0 <= 1'b0;
    end else begin
      q1 <= q0;
      q0 <= ~q1;
    end
  end

  assign ph_chg  = ~q1;
  assign ph_shr  = q1 & q0;
  assign ph_dis  = q1 & ~q0;
  assign clk_out = q0;

endmodule
