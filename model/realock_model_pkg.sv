// Parameters of the real-number model, the filter's exact solution and the tuning table.
package realock_model_pkg;

  localparam int BANDS       = 8;
  localparam int WIDTH_CODES = 8;
  localparam int SAMP_CODES  = 32;
  localparam int SAMP_CENTRE = 16;
  localparam int MAX_POINTS  = 9;

  localparam real PS    = 1e-12;
  localparam real NS    = 1e-9;
  localparam real US    = 1e-6;
  localparam real F_MIN = 1e6;  // Hz, floor of a starved ring

  // BIAS AND REFERENCE
  real bias_start_us;
  real vmid_v;
  real refbuf_delay_ps;

  // PULSE GENERATOR
  real pulse_delay_ps;
  real pulse_width_ps [WIDTH_CODES];
  real tgate_delay_ps;
  real tgate_width_ps;
  real samp_delay_ps [SAMP_CODES];

  // SAMPLERS
  real bb_offset_ps [6:8];
  real bb_noise_ps;

  // PFD, PUMP AND FILTER
  // Both pumps take their current from vctrl over a resistor, so each side is given per volt.
  real pfd_reset_ps;
  real icp_up_ua_per_v;
  real icp_dn_ua_per_v;
  real itrk_up_ua_per_v;
  real itrk_dn_ua_per_v;
  real cp_vmin_v;
  real cp_vmax_v;
  real cp_rolloff_v;
  real r_kohm;
  real c1_pf;
  real c2_pf;
  real leak_vc1_na;     // net, into vc1

  // RING, DIVIDER AND BUFFERS
  real beta [WIDTH_CODES];
  int  tune_points;
  real tune_temp_c;
  real tune_v [MAX_POINTS];
  real tune_f_mhz [BANDS][MAX_POINTS];
  real drift_ppm_c [BANDS];
  real div_delay_ps;
  real outbuf_delay_ps;

  // Filter in SI units and the tuning curves' second derivatives, set on loading
  real c1;
  real c2;
  real tau;
  real leak_vc1;
  real tune_curve [BANDS][MAX_POINTS];  // MHz/V^2

  bit  loaded = 1'b0;

  // PARAMETER FILE
  // Each name owns a slot, so a repeated or missing line is caught.
  localparam int SCALARS     = 26;
  localparam int SLOT_WIDTH  = SCALARS;
  localparam int SLOT_BETA   = SLOT_WIDTH + WIDTH_CODES;
  localparam int SLOT_SAMP   = SLOT_BETA + WIDTH_CODES;
  localparam int SLOT_DRIFT  = SLOT_SAMP + SAMP_CODES;
  localparam int SLOT_TUNE_V = SLOT_DRIFT + BANDS;
  localparam int SLOT_TUNE_F = SLOT_TUNE_V + MAX_POINTS;
  localparam int SLOTS       = SLOT_TUNE_F + BANDS * MAX_POINTS;

  string scalar_names [SCALARS] = '{
    "bias_start_us", "vmid_v", "refbuf_delay_ps", "pulse_delay_ps", "tgate_delay_ps",
    "tgate_width_ps", "bb_offset_n6_ps", "bb_offset_n7_ps", "bb_offset_n8_ps", "bb_noise_ps",
    "pfd_reset_ps", "icp_up_ua_per_v", "icp_dn_ua_per_v", "itrk_up_ua_per_v", "itrk_dn_ua_per_v",
    "cp_vmin_v", "cp_vmax_v", "cp_rolloff_v", "r_kohm", "c1_pf", "c2_pf", "tune_points",
    "tune_temp_c", "div_delay_ps", "outbuf_delay_ps", "leak_vc1_na"};

  bit given [SLOTS];

  function automatic void set_scalar(input int k, input real value);
    case (k)
      0:  bias_start_us    = value;
      1:  vmid_v           = value;
      2:  refbuf_delay_ps  = value;
      3:  pulse_delay_ps   = value;
      4:  tgate_delay_ps   = value;
      5:  tgate_width_ps   = value;
      6:  bb_offset_ps[6]  = value;
      7:  bb_offset_ps[7]  = value;
      8:  bb_offset_ps[8]  = value;
      9:  bb_noise_ps      = value;
      10: pfd_reset_ps     = value;
      11: icp_up_ua_per_v  = value;
      12: icp_dn_ua_per_v  = value;
      13: itrk_up_ua_per_v = value;
      14: itrk_dn_ua_per_v = value;
      15: cp_vmin_v        = value;
      16: cp_vmax_v        = value;
      17: cp_rolloff_v     = value;
      18: r_kohm           = value;
      19: c1_pf            = value;
      20: c2_pf            = value;
      21: tune_points      = int'(value);
      22: tune_temp_c      = value;
      23: div_delay_ps     = value;
      24: outbuf_delay_ps  = value;
      25: leak_vc1_na      = value;
      default: ;
    endcase
  endfunction

  // Index of a name of the form PREFIX<digits> below count, or -1
  function automatic int indexed(input string name, input string prefix, input int count);
    string tail;
    int    index;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix)
      return -1;
    tail = name.substr(prefix.len(), name.len() - 1);
    for (int i = 0; i < tail.len(); i++)
      if (tail[i] < "0" || tail[i] > "9")
        return -1;
    index = tail.atoi();
    return (index < count) ? index : -1;
  endfunction

  // Stores one value and returns its slot, or -1 for an unknown name
  function automatic int store(input string name, input real value);
    int k;
    for (k = 0; k < SCALARS; k++)
      if (name == scalar_names[k]) begin
        set_scalar(k, value);
        return k;
      end
    k = indexed(name, "pulse_width_ps_", WIDTH_CODES);
    if (k >= 0) begin
      pulse_width_ps[k] = value;
      return SLOT_WIDTH + k;
    end
    k = indexed(name, "beta_", WIDTH_CODES);
    if (k >= 0) begin
      beta[k] = value;
      return SLOT_BETA + k;
    end
    k = indexed(name, "samp_delay_ps_", SAMP_CODES);
    if (k >= 0) begin
      samp_delay_ps[k] = value;
      return SLOT_SAMP + k;
    end
    k = indexed(name, "drift_ppm_c_", BANDS);
    if (k >= 0) begin
      drift_ppm_c[k] = value;
      return SLOT_DRIFT + k;
    end
    k = indexed(name, "tune_v_", MAX_POINTS);
    if (k >= 0) begin
      tune_v[k] = value;
      return SLOT_TUNE_V + k;
    end
    for (int b = 0; b < BANDS; b++) begin
      k = indexed(name, $sformatf("tune_f_mhz_%0d_", b), MAX_POINTS);
      if (k >= 0) begin
        tune_f_mhz[b][k] = value;
        return SLOT_TUNE_F + b * MAX_POINTS + k;
      end
    end
    return -1;
  endfunction

  function automatic string slot_name(input int slot);
    if (slot < SLOT_WIDTH)  return scalar_names[slot];
    if (slot < SLOT_BETA)   return $sformatf("pulse_width_ps_%0d", slot - SLOT_WIDTH);
    if (slot < SLOT_SAMP)   return $sformatf("beta_%0d", slot - SLOT_BETA);
    if (slot < SLOT_DRIFT)  return $sformatf("samp_delay_ps_%0d", slot - SLOT_SAMP);
    if (slot < SLOT_TUNE_V) return $sformatf("drift_ppm_c_%0d", slot - SLOT_DRIFT);
    if (slot < SLOT_TUNE_F) return $sformatf("tune_v_%0d", slot - SLOT_TUNE_V);
    return $sformatf("tune_f_mhz_%0d_%0d", (slot - SLOT_TUNE_F) / MAX_POINTS,
                     (slot - SLOT_TUNE_F) % MAX_POINTS);
  endfunction

  // Table points past tune_points are not asked for
  function automatic bit required(input int slot);
    if (slot < SLOT_TUNE_V)
      return 1'b1;
    if (slot < SLOT_TUNE_F)
      return slot - SLOT_TUNE_V < tune_points;
    return (slot - SLOT_TUNE_F) % MAX_POINTS < tune_points;
  endfunction

  // TUNING CURVES
  // Each band is a not-a-knot cubic spline through its table points, which is the parabola
  // through three points and the line through two. Straight pieces between the ring deck's three
  // points would put KVCO at the 800 MHz balance about 11% above the slope of the curve there.
  function automatic void fit_curve(input int band);
    real h [MAX_POINTS];
    real d [MAX_POINTS];
    real a [MAX_POINTS * MAX_POINTS];
    real r [MAX_POINTS];
    real pivot;
    real factor;
    real swap;
    int  n;
    int  best;
    n = tune_points;
    for (int i = 0; i < n - 1; i++) begin
      h[i] = tune_v[i + 1] - tune_v[i];
      d[i] = (tune_f_mhz[band][i + 1] - tune_f_mhz[band][i]) / h[i];
    end
    for (int i = 0; i < MAX_POINTS; i++)
      tune_curve[band][i] = 0.0;
    if (n == 3)
      for (int i = 0; i < 3; i++)
        tune_curve[band][i] = 2.0 * (d[1] - d[0]) / (h[0] + h[1]);
    if (n < 4)
      return;

    // Not-a-knot rows at the ends, continuity of the slope inside
    for (int i = 0; i < n * n; i++)
      a[i] = 0.0;
    a[0] = h[1];
    a[1] = -(h[0] + h[1]);
    a[2] = h[0];
    r[0] = 0.0;
    for (int i = 1; i < n - 1; i++) begin
      a[i * n + i - 1] = h[i - 1];
      a[i * n + i]     = 2.0 * (h[i - 1] + h[i]);
      a[i * n + i + 1] = h[i];
      r[i]             = 6.0 * (d[i] - d[i - 1]);
    end
    a[(n - 1) * n + n - 3] = h[n - 2];
    a[(n - 1) * n + n - 2] = -(h[n - 3] + h[n - 2]);
    a[(n - 1) * n + n - 1] = h[n - 3];
    r[n - 1] = 0.0;

    // Gaussian elimination with partial pivoting
    for (int k = 0; k < n; k++) begin
      best = k;
      for (int i = k + 1; i < n; i++)
        if ($abs(a[i * n + k]) > $abs(a[best * n + k]))
          best = i;
      if (best != k) begin
        for (int j = 0; j < n; j++) begin
          swap             = a[k * n + j];
          a[k * n + j]     = a[best * n + j];
          a[best * n + j]  = swap;
        end
        swap    = r[k];
        r[k]    = r[best];
        r[best] = swap;
      end
      pivot = a[k * n + k];
      for (int i = k + 1; i < n; i++) begin
        factor = a[i * n + k] / pivot;
        for (int j = k; j < n; j++)
          a[i * n + j] = a[i * n + j] - factor * a[k * n + j];
        r[i] = r[i] - factor * r[k];
      end
    end
    for (int k = n - 1; k >= 0; k--) begin
      factor = r[k];
      for (int j = k + 1; j < n; j++)
        factor = factor - a[k * n + j] * tune_curve[band][j];
      tune_curve[band][k] = factor / a[k * n + k];
    end
  endfunction

  task automatic load_parameters(input string file);
    int    fd;
    int    fields;
    int    slot;
    int    line_number;
    string line;
    string name;
    string word;
    real   value;

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "parameter file %s can't be opened", file);
    line_number = 0;
    forever begin
      if ($fgets(line, fd) == 0)
        break;
      line_number++;
      word = "";
      fields = $sscanf(line, "%s", word);
      if (fields < 1 || word.len() == 0 || word[0] == "#")
        continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2)
        $fatal(1, "%s:%0d: no value on the line", file, line_number);
      slot = store(name, value);
      if (slot < 0)
        $fatal(1, "%s:%0d: unknown parameter %s", file, line_number, name);
      if (given[slot])
        $fatal(1, "%s:%0d: %s given twice", file, line_number, name);
      given[slot] = 1'b1;
    end
    $fclose(fd);

    if (tune_points < 2 || tune_points > MAX_POINTS)
      $fatal(1, "%s: tune_points must lie in 2 to %0d", file, MAX_POINTS);
    for (int s = 0; s < SLOTS; s++)
      if (required(s) && !given[s])
        $fatal(1, "%s: %s is missing", file, slot_name(s));
    for (int i = 1; i < tune_points; i++)
      if (tune_v[i] <= tune_v[i - 1])
        $fatal(1, "%s: tune_v must rise", file);
    for (int i = 1; i < SAMP_CODES; i++)
      if (samp_delay_ps[i] < samp_delay_ps[i - 1])
        $fatal(1, "%s: samp_delay_ps must not fall with the code", file);
    if (icp_up_ua_per_v < 0.0 || icp_dn_ua_per_v < 0.0 || itrk_up_ua_per_v < 0.0 || itrk_dn_ua_per_v < 0.0)
      $fatal(1, "%s: a pump current per volt is negative", file);
    c1       = c1_pf * PS;
    c2       = c2_pf * PS;
    tau      = r_kohm * 1e3 * c1 * c2 / (c1 + c2);
    leak_vc1 = leak_vc1_na * 1e-9;
    for (int b = 0; b < BANDS; b++)
      fit_curve(b);
    loaded = 1'b1;
  endtask

  // FILTER
  // R from vctrl (on C2) to vc1 (on C1), with constant currents into each node. The total
  // charge grows linearly and the difference relaxes with tau = R C1 C2 / (C1 + C2). Each
  // function takes the decay exp(-dt/tau) from its caller, which can then share it, because a
  // call to $exp costs more in Icarus than the rest of the arithmetic.
  function automatic real filter_decay(input real dt);
    return $exp(-dt / tau);
  endfunction

  function automatic real filter_settled(input real i_c1, input real i_ctrl);
    return tau * (i_ctrl / c2 - i_c1 / c1);
  endfunction

  function automatic real filter_vc1(input real vc1, input real vctrl, input real i_c1,
                                     input real i_ctrl, input real dt, input real decay);
    real settled;
    settled = filter_settled(i_c1, i_ctrl);
    return (c1 * vc1 + c2 * vctrl + (i_c1 + i_ctrl) * dt
            - c2 * (settled + (vctrl - vc1 - settled) * decay)) / (c1 + c2);
  endfunction

  function automatic real filter_vctrl(input real vc1, input real vctrl, input real i_c1,
                                       input real i_ctrl, input real dt, input real decay);
    real settled;
    settled = filter_settled(i_c1, i_ctrl);
    return (c1 * vc1 + c2 * vctrl + (i_c1 + i_ctrl) * dt
            + c1 * (settled + (vctrl - vc1 - settled) * decay)) / (c1 + c2);
  endfunction

  // Integral of vctrl between two times of the segment, in V s
  function automatic real filter_vctrl_area(input real vc1, input real vctrl, input real i_c1,
                                            input real i_ctrl, input real dt_start,
                                            input real dt_stop, input real decay_start,
                                            input real decay_stop);
    real settled;
    real charge_area;
    real difference_area;
    settled         = filter_settled(i_c1, i_ctrl);
    charge_area     = (c1 * vc1 + c2 * vctrl) * (dt_stop - dt_start)
                      + (i_c1 + i_ctrl) * (dt_stop * dt_stop - dt_start * dt_start) / 2.0;
    difference_area = settled * (dt_stop - dt_start)
                      + (vctrl - vc1 - settled) * tau * (decay_start - decay_stop);
    return (charge_area + c1 * difference_area) / (c1 + c2);
  endfunction

  // TUNING TABLE
  // The spline between the end points, extended along its end slopes, scaled by the band's drift.
  function automatic int tune_piece(input real v);
    int i;
    for (i = 0; i < tune_points - 2; i++)
      if (v < tune_v[i + 1])
        return i;
    return tune_points - 2;
  endfunction

  function automatic real drift_factor(input int band, input real temp_c);
    return 1.0 + drift_ppm_c[band] * 1e-6 * (temp_c - tune_temp_c);
  endfunction

  // Slope in MHz/V and frequency in MHz at the table's temperature
  function automatic real curve_slope(input int band, input real v);
    int  i;
    real x;
    real h;
    x = (v < tune_v[0]) ? tune_v[0] : (v > tune_v[tune_points - 1]) ? tune_v[tune_points - 1] : v;
    i = tune_piece(x);
    h = tune_v[i + 1] - tune_v[i];
    return (tune_curve[band][i + 1] * (x - tune_v[i]) ** 2 - tune_curve[band][i] * (tune_v[i + 1] - x) ** 2)
           / (2.0 * h)
           + (tune_f_mhz[band][i + 1] - tune_f_mhz[band][i]) / h
           - (tune_curve[band][i + 1] - tune_curve[band][i]) * h / 6.0;
  endfunction

  function automatic real curve_frequency(input int band, input real v);
    int  i;
    real x;
    real h;
    real above;
    real below;
    real m0;
    real m1;
    x     = (v < tune_v[0]) ? tune_v[0] : (v > tune_v[tune_points - 1]) ? tune_v[tune_points - 1] : v;
    i     = tune_piece(x);
    h     = tune_v[i + 1] - tune_v[i];
    above = tune_v[i + 1] - x;
    below = x - tune_v[i];
    m0    = tune_curve[band][i];
    m1    = tune_curve[band][i + 1];
    return (m0 * above * above * above + m1 * below * below * below) / (6.0 * h)
           + (tune_f_mhz[band][i] - m0 * h * h / 6.0) * above / h
           + (tune_f_mhz[band][i + 1] - m1 * h * h / 6.0) * below / h
           + ((v == x) ? 0.0 : curve_slope(band, x) * (v - x));
  endfunction

  function automatic real tune_slope(input int band, input real v, input real temp_c);
    return curve_slope(band, v) * 1e6 * drift_factor(band, temp_c);
  endfunction

  function automatic real tune_frequency(input int band, input real v, input real temp_c);
    real f;
    f = curve_frequency(band, v) * 1e6 * drift_factor(band, temp_c);
    return (f > F_MIN) ? f : F_MIN;
  endfunction

  // Inverse of the table within the band, for cases that preset a frequency
  function automatic real tune_voltage(input int band, input real f, input real temp_c);
    real v;
    v = vmid_v;
    for (int k = 0; k < 30; k++)
      v = v - (tune_frequency(band, v, temp_c) - f) / tune_slope(band, v, temp_c);
    return v;
  endfunction

  function automatic real samp_shift(input int code);
    return (samp_delay_ps[code] - samp_delay_ps[SAMP_CENTRE]) * PS;
  endfunction

  function automatic real samp_step();
    return (samp_delay_ps[SAMP_CODES - 1] - samp_delay_ps[0]) * PS / (SAMP_CODES - 1);
  endfunction

  function automatic int divide_ratio(input logic [1:0] nsel);
    case (nsel)
      2'd0:    return 6;
      2'd1:    return 7;
      default: return 8;
    endcase
  endfunction

endpackage
