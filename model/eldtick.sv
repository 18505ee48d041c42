// eldtick_model: the Eldtick loop as a sampled system, one step per CLK cycle.
// Each cycle charges C_SW' from IC for half the period, shares the peak onto C_H,
// and the OTA integrates V_H - V_REF - V_os onto C_OUT, which sets the VCO for the
// next cycle. The block parameters are measured on the transistors at the corner.
module eldtick_model;

  localparam int TABLE_POINTS = 16;
  localparam real ROOM = 27.0;

  // block parameters
  real i_ref;         // pin current (A)
  real ic;            // charge current into C_SW' (A)
  real c_sw;          // C_SW' with its switch and wiring (F)
  real delta;         // peak offset from the switches' charge (V)
  real alpha;         // share ratio C_SW'/(C_SW' + C_H')
  real r_m;           // ladder scale, R_REF = r_m*(1.2505 - 0.007952*code) at 27 C
  real tc1, tc2;      // R_REF temperature coefficients (/C, /C^2)
  real v_os;          // OTA input offset (V)
  real g_m;           // OTA transconductance (S)
  real c_out;         // OTA output capacitor with its wiring (F)
  real vco_vctl[TABLE_POINTS];
  real vco_hz[TABLE_POINTS];
  int vco_points;

  // loop state
  real temp = ROOM;
  int code = 38;
  real v_h, vctl, period;

  // ladder, rref block
  function automatic real r_ref(input real celsius, input int trim);
    real dt = celsius - ROOM;
    return r_m * (1.2505 - 0.007952 * trim) * (1.0 + tc1 * dt + tc2 * dt * dt);
  endfunction

  function automatic real v_ref();
    return i_ref * r_ref(temp, code);
  endfunction

  // VCO: measured F(VCTL), linear in ln F between points and beyond the ends
  function automatic real vco_frequency(input real volts);
    int k = 0;
    while (k < vco_points - 2 && volts > vco_vctl[k + 1]) k++;
    return vco_hz[k] * $exp($ln(vco_hz[k + 1] / vco_hz[k]) *
                            (volts - vco_vctl[k]) / (vco_vctl[k + 1] - vco_vctl[k]));
  endfunction

  // K_F = dlnF/dVCTL
  function automatic real vco_gain(input real volts);
    real step = 1e-3;
    return $ln(vco_frequency(volts + step) / vco_frequency(volts - step)) / (2.0 * step);
  endfunction

  // Four VCO periods make one CLK period.
  function automatic real clk_period(input real volts);
    return 4.0 / vco_frequency(volts);
  endfunction

  // one CLK cycle: charge for T/2, share, integrate
  task automatic cycle();
    real v_peak;
    period = clk_period(vctl);
    v_peak = ic * (period / 2.0) / c_sw + delta;
    v_h = v_h + alpha * (v_peak - v_h);
    vctl = vctl + g_m * (v_h - v_ref() - v_os) * period / c_out;
  endtask

  // release from reset: VCTL at the precharge, V_H at V_REF
  task automatic start(input real v_precharge);
    vctl = v_precharge;
    v_h = v_ref();
    period = clk_period(vctl);
  endtask

  // lock in closed form: the peak equals V_REF + V_os
  function automatic real lock_frequency();
    return ic / (2.0 * c_sw * (v_ref() + v_os - delta));
  endfunction

  // loop gain per cycle, g = (G_m T/C_OUT) V_REF K_F
  function automatic real loop_gain();
    return g_m * period / c_out * (v_ref() + v_os - delta) * vco_gain(vctl);
  endfunction

endmodule
