// Self-checking bench of the sequencer, for the RTL and for the synthesised gates.
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 2500.0;   // VCO period, 400 kHz
  localparam real SETTLE = 5.0;      // gate delays after an edge
  localparam real TOLERANCE = 1.0;
  localparam int PHASES = 16;        // release offsets across one VCO period
  localparam int CYCLES = 6;         // CLK cycles checked after each release
  localparam int RESET_PERIODS = 3;

  logic clk_vco = 1'b0;
  logic rst_n = 1'bx;  // unpowered until the power-on reset pulls it low
  wire ph_chg, ph_shr, ph_dis, clk_out;

  int failures = 0;
  int reset_unknowns = 0;

  seq dut (
    .clk_vco(clk_vco),
    .rst_n(rst_n),
    .ph_chg(ph_chg),
    .ph_shr(ph_shr),
    .ph_dis(ph_dis),
    .clk_out(clk_out)
  );

  always #(PERIOD / 2) clk_vco = ~clk_vco;

  // Icarus 13 reads $isunknown of a concatenation of nets as 1, so the bits are counted.
  function automatic int unknowns();
    logic [3:0] outputs = {ph_chg, ph_shr, ph_dis, clk_out};
    int count = 0;
    foreach (outputs[bit_index])
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL %0t: %s", $realtime, what);
  endtask

  // reference counter
  logic [1:0] expected = 2'b10;

  always @(posedge clk_vco or negedge rst_n)
    if (!rst_n) expected <= 2'b10;
    else expected <= {expected[0], ~expected[1]};

  // outputs against the reference, mid-period
  bit running = 0;

  always @(negedge clk_vco) if (running) begin
    if (unknowns() != 0)
      fail("unknown output");
    else begin
      if (ph_chg + ph_shr + ph_dis != 1)
        fail($sformatf("phases chg %b shr %b dis %b", ph_chg, ph_shr, ph_dis));
      if (ph_chg != !expected[1] || ph_shr != (expected == 2'b11) ||
          ph_dis != (expected == 2'b10) || clk_out != expected[0])
        fail($sformatf("state %b, outputs chg %b shr %b dis %b clk %b",
                       expected, ph_chg, ph_shr, ph_dis, clk_out));
    end
  end

  // CLK pulse widths and VCO edges per CLK cycle
  realtime last_edge = 0.0;
  int edges = 0;
  bit first_rise = 1;

  always @(posedge clk_vco) edges++;

  always @(clk_out) begin
    if (running && rst_n && (clk_out === 1'b0 || clk_out === 1'b1)) begin
      if ($realtime - last_edge < 2 * PERIOD - TOLERANCE)
        fail($sformatf("CLK %s pulse of %0.1f ns", clk_out ? "low" : "high",
                       $realtime - last_edge));
      if (clk_out) begin
        if (!first_rise && edges != 4)
          fail($sformatf("%0d VCO edges in a CLK cycle", edges));
        first_rise = 0;
        edges = 0;
      end
    end
    last_edge = $realtime;
  end

  // every output known and CLK low while in reset
  task automatic check_reset(input string when);
    if (unknowns() != 0) begin
      reset_unknowns += unknowns();
      $display("UNKNOWN %0t %s: chg %b shr %b dis %b clk %b", $realtime, when,
               ph_chg, ph_shr, ph_dis, clk_out);
    end else if (clk_out !== 1'b0 || ph_dis !== 1'b1)
      fail($sformatf("%s: CLK %b, dis %b in reset", when, clk_out, ph_dis));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #1 rst_n = 1'b0;
    #(SETTLE);
    check_reset("power-up");
    repeat (RESET_PERIODS) begin
      @(clk_vco);
      #(SETTLE);
      check_reset("power-up reset");
    end

    for (int phase = 0; phase < PHASES; phase++) begin
      // release
      @(posedge clk_vco);
      #((phase + 0.5) * PERIOD / PHASES);
      rst_n = 1'b1;
      running = 1;
      first_rise = 1;
      edges = 0;
      repeat (4 * CYCLES) @(posedge clk_vco);

      // reset again at the next offset
      #((phase + 0.5) * PERIOD / PHASES);
      running = 0;
      rst_n = 1'b0;
      #(SETTLE);
      check_reset($sformatf("reset at offset %0d", phase));
      repeat (2 * RESET_PERIODS) begin
        @(clk_vco);
        #(SETTLE);
        check_reset($sformatf("reset after offset %0d", phase));
      end
    end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
