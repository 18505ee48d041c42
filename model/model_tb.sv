// Runs the model from a parameter file: lock at the code, loop gain and phase margin,
// and with +sweep the trimmed frequency from -20 to 85 C.
module model_tb;

  localparam int MAX_CYCLES = 20000;
  localparam int SETTLED_CYCLES = 20;
  localparam real SETTLED = 1e-7;      // relative change per cycle
  localparam real PI = 3.141592653589793;

  eldtick_model model ();

  real v_precharge;

  task automatic read_parameters(input string path);
    int file, found;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no parameter file %s", path);
    model.vco_points = 0;
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %g\n", name, value);
      if (found != 2) $fatal(1, "unreadable line in %s", path);
      // Icarus 13 compares strings wrongly in a case statement, so an if chain
      if (name == "i_ref") model.i_ref = value;
      else if (name == "ic") model.ic = value;
      else if (name == "c_sw") model.c_sw = value;
      else if (name == "delta") model.delta = value;
      else if (name == "alpha") model.alpha = value;
      else if (name == "r_m") model.r_m = value;
      else if (name == "tc1") model.tc1 = value;
      else if (name == "tc2") model.tc2 = value;
      else if (name == "v_os") model.v_os = value;
      else if (name == "g_m") model.g_m = value;
      else if (name == "c_out") model.c_out = value;
      else if (name == "temp") model.temp = value;
      else if (name == "code") model.code = int'(value);
      else if (name == "v_precharge") v_precharge = value;
      else if (name == "vco_vctl") model.vco_vctl[model.vco_points] = value;
      else if (name == "vco_hz") begin
        model.vco_hz[model.vco_points] = value;
        model.vco_points++;
      end
      else $fatal(1, "unknown parameter %s", name);
    end
    $fclose(file);
    if (model.vco_points < 2) $fatal(1, "VCO table has %0d points", model.vco_points);
  endtask

  // closed-loop run from release; cycles to settle, or -1
  task automatic settle(output int cycles);
    real last;
    int quiet = 0;
    model.start(v_precharge);
    last = model.period;
    for (int n = 1; n <= MAX_CYCLES; n++) begin
      model.cycle();
      if ((model.period - last) / last < SETTLED && (last - model.period) / last < SETTLED)
        quiet++;
      else
        quiet = 0;
      last = model.period;
      if (quiet == SETTLED_CYCLES) begin
        cycles = n;
        return;
      end
    end
    cycles = -1;
  endtask

  // VCTL where the VCO gives four times a CLK frequency, by bisection over the table
  function automatic real vctl_for(input real hertz);
    real low = model.vco_vctl[0] - 1.0, high = model.vco_vctl[model.vco_points - 1] + 1.0;
    repeat (100) begin
      if (model.vco_frequency((low + high) / 2.0) < 4.0 * hertz) low = (low + high) / 2.0;
      else high = (low + high) / 2.0;
    end
    return (low + high) / 2.0;
  endfunction

  // L(z) = g alpha z / ((z - 1)(z - 1 + alpha)) on the unit circle
  task automatic open_loop(input real g, input real omega, output real magnitude, output real degrees);
    real re_z = $cos(omega), im_z = $sin(omega);
    real re_d = (re_z - 1.0) * (re_z - 1.0 + model.alpha) - im_z * im_z;
    real im_d = (re_z - 1.0) * im_z + im_z * (re_z - 1.0 + model.alpha);
    real scale = g * model.alpha;
    real re_l = scale * (re_z * re_d + im_z * im_d) / (re_d * re_d + im_d * im_d);
    real im_l = scale * (im_z * re_d - re_z * im_d) / (re_d * re_d + im_d * im_d);
    magnitude = $sqrt(re_l * re_l + im_l * im_l);
    degrees = $atan2(im_l, re_l) * 180.0 / PI;
  endtask

  // crossover by bisection in ln(omega), then 180 + arg L
  task automatic phase_margin(input real g, output real margin, output real crossover);
    real low = 1e-6, high = PI, magnitude, degrees;
    open_loop(g, high, magnitude, degrees);
    if (magnitude >= 1.0) begin
      // no crossover below Nyquist: the margin is that of the Nyquist point
      margin = 180.0 + degrees;
      crossover = high;
      return;
    end
    repeat (200) begin
      crossover = $sqrt(low * high);
      open_loop(g, crossover, magnitude, degrees);
      if (magnitude > 1.0) low = crossover;
      else high = crossover;
    end
    margin = 180.0 + degrees;
  endtask

  initial begin
    string path;
    int cycles;
    real margin, crossover, g;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    read_parameters(path);

    // gains at the lock in closed form
    model.vctl = vctl_for(model.lock_frequency());
    model.period = model.clk_period(model.vctl);
    g = model.loop_gain();
    phase_margin(g, margin, crossover);
    $display("closed_form_hz = %.9g", model.lock_frequency());
    $display("k_f_per_v = %.6g", model.vco_gain(model.vctl));
    $display("g = %.6g", g);
    $display("pm_deg = %.6g", margin);
    $display("crossover_rad = %.6g", crossover);

    // closed-loop run from release
    settle(cycles);
    $display("lock_cycles = %0d", cycles);
    if (cycles < 0) $finish;
    $display("freq_hz = %.9g", 1.0 / model.period);
    $display("vctl_v = %.6g", model.vctl);
    $display("v_h_v = %.6g", model.v_h);
    $display("v_ref_v = %.6g", model.v_ref());

    if ($test$plusargs("sweep")) begin
      for (int celsius = -20; celsius <= 85; celsius += 5) begin
        model.temp = celsius;
        settle(cycles);
        if (cycles < 0) $fatal(1, "no lock at %0d C", celsius);
        $display("sweep %0d %.9g", celsius, 1.0 / model.period);
      end
    end
    $finish;
  end

endmodule
