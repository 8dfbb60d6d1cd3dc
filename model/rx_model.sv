// Real-number model of robin-quad's four baseband nodes behind the switch quad, stepped at T_LO/64.
`timescale 1ps / 1fs

module rx_model;

  localparam int STEPS_PER_LO = 64;
  localparam int MAX_TONES = 64;
  // the tones' slow part, their sum relative to the LO, is held over this many steps
  localparam int HOLD_STEPS = 8;
  localparam real PI = 3.14159265358979;

  // PARAMETERS
  // read from the file that model/fit.py writes; code -1 holds for every IF code
  real r_s;   // source
  real r_bond;  // the port's bond wire, in series with the source
  real l_bond;
  real c_rf;  // rf_in to ground: the bench's pad and the drawn core
  real r_sw;  // switch on-resistance
  real w[4][STEPS_PER_LO];  // each switch's conductance over 1/r_sw, a step of the LO period each
  real c_t;   // node capacitance at the trimmed code
  real g_fr;  // own-path bank at the IF code
  real g_fi;  // cross bank at the IF code
  real c_fr;  // own-path bank's capacitance at the IF code, in parallel with g_fr
  real c_fi;  // cross bank's capacitance at the IF code
  real g_x;   // rest of the node's real part at the IF code, the amplifier's input
  real a_0;   // amplifier's closed-loop gain, one-pole fit through its gain and phase at the code's IF
  real w_p;   // its low-pass pole
  real w_hp;  // its high-pass pole, from R_f across C_f
  real w_l;   // pole of R_f's current along its poly line
  real f_lo;

  // STIMULUS
  // open-circuit source voltage, a sum of tones: amplitude (V peak) and frequency (Hz) a line
  // v_oc = Im(exp(j 2 pi f_lo t) b(t)) with b(t) = sum of a exp(j 2 pi (f - f_lo) t)
  int  n_tones = 0;
  real tone_v[MAX_TONES];
  real tone_f[MAX_TONES];
  real b_re = 0.0, b_im = 0.0;
  real lo_cos[STEPS_PER_LO], lo_sin[STEPS_PER_LO];

  // STATE
  real v[4];          // node voltages
  real v_rf = 0.0;    // rf_in
  real i_rf = 0.0;    // bond current, from the source into rf_in
  real y_i = 0.0;     // I amplifier, outp - outn
  real y_q = 0.0;     // Q amplifier, outp - outn
  real u_i = 0.0, u_q = 0.0;  // amplifiers' low-pass part
  real dy_i = 0.0, dy_q = 0.0;  // amplifiers' change over the last step, for the banks' capacitance
  real l_i = 0.0, l_q = 0.0;  // and what their high-pass takes away
  real z_i = 0.0, z_q = 0.0;  // R_f's current over G_f y, through the line's pole
  real h;
  longint n = 0;

  // BOND STEP
  // x = (i_rf, v_rf), dx/dt = M x + inputs with M = [-r/l, -1/l; 1/c_rf, -g/c_rf], g the switches of a bin.
  // Each bin's exp(M h) and M^-1 (exp(M h) - 1), whose second row gives v_rf's mean over the step
  real g_bin[STEPS_PER_LO];
  real phi[STEPS_PER_LO][4];  // exp(M h): 11, 12, 21, 22
  real psi[STEPS_PER_LO][2];  // M^-1 (exp(M h) - 1): 21, 22

  // OUTPUT PINS
  // the Q amplifier's outputs are crossed at the pins, so that i + jq rotates positively above the LO
  real i_outp = 0.0, i_outn = 0.0, q_outp = 0.0, q_outn = 0.0;

  task automatic pins;
    i_outp = y_i / 2;
    i_outn = -y_i / 2;
    q_outp = -y_q / 2;
    q_outn = y_q / 2;
  endtask

  // READ
  int if_code;
  string params_file, tones_file, out_file;
  real stop_s;

  function automatic int open_or_die(input string path, input string mode);
    int fd = $fopen(path, mode);
    if (fd == 0) $fatal(1, "rx_model: cannot open %s", path);
    return fd;
  endfunction

  task automatic read_params;
    int fd, code, found;
    string line, name;
    real value;
    bit [15:0] seen = '0;
    int switch_index;
    int profile_seen = 0;
    fd = open_or_die(params_file, "r");
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      found = $sscanf(line, "%s %d %f", name, code, value);
      if (found != 3) $fatal(1, "rx_model: unparsed line in %s: %s", params_file, line);
      // w0 to w3: the switches' profile. Read by name, since $sscanf's "w%d" matched w_hp in one simulator
      if (name.len() == 2 && name[0] == "w") begin
        switch_index = int'(name[1]) - int'("0");
        if (switch_index < 0 || switch_index > 3 || code < 0 || code >= STEPS_PER_LO)
          $fatal(1, "rx_model: profile entry out of range in %s: %s", params_file, line);
        w[switch_index][code] = value;
        profile_seen++;
        continue;
      end
      if (code != -1 && code != if_code) continue;
      if (name == "r_s") begin r_s = value; seen[0] = 1; end
      else if (name == "c_rf") begin c_rf = value; seen[1] = 1; end
      else if (name == "r_sw") begin r_sw = value; seen[2] = 1; end
      else if (name == "c_t") begin c_t = value; seen[3] = 1; end
      else if (name == "g_fr") begin g_fr = value; seen[4] = 1; end
      else if (name == "g_fi") begin g_fi = value; seen[5] = 1; end
      else if (name == "a_0") begin a_0 = value; seen[6] = 1; end
      else if (name == "w_p") begin w_p = value; seen[7] = 1; end
      else if (name == "f_lo") begin f_lo = value; seen[8] = 1; end
      else if (name == "w_hp") begin w_hp = value; seen[9] = 1; end
      else if (name == "g_x") begin g_x = value; seen[10] = 1; end
      else if (name == "c_fr") begin c_fr = value; seen[11] = 1; end
      else if (name == "c_fi") begin c_fi = value; seen[12] = 1; end
      else if (name == "r_bond") begin r_bond = value; seen[13] = 1; end
      else if (name == "l_bond") begin l_bond = value; seen[14] = 1; end
      else if (name == "w_l") begin w_l = value; seen[15] = 1; end
      else $fatal(1, "rx_model: unknown parameter %s in %s", name, params_file);
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "rx_model: %s lacks parameters for code %0d (found %b)", params_file, if_code, seen);
    if (profile_seen != 4 * STEPS_PER_LO)
      $fatal(1, "rx_model: %s gives %0d switch profile entries, not %0d", params_file, profile_seen, 4 * STEPS_PER_LO);
  endtask

  task automatic read_tones;
    int fd, found;
    string line;
    real amplitude, freq;
    fd = open_or_die(tones_file, "r");
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 2 || line[0] == "#") continue;
      found = $sscanf(line, "%f %f", amplitude, freq);
      if (found != 2) $fatal(1, "rx_model: unparsed line in %s: %s", tones_file, line);
      if (n_tones == MAX_TONES) $fatal(1, "rx_model: more than %0d tones in %s", MAX_TONES, tones_file);
      tone_v[n_tones] = amplitude;
      tone_f[n_tones] = freq;
      n_tones++;
    end
    $fclose(fd);
  endtask

  // exp(M h) of the 2 x 2 bond matrix at each bin: exp(mu h) (c 1 + s (M - mu 1)), mu = tr M / 2,
  // nu^2 = mu^2 - det M; c and s from the eigenvalues mu +- nu where they are real and apart, from
  // cos and sin where they are complex, and from the series where they nearly meet
  task automatic bond_steps;
    real r, m11, m12, m21, m22, mu, det, nu2, nu, c, sn, e1, e2, x;
    r = r_s + r_bond;
    for (int b = 0; b < STEPS_PER_LO; b++) begin
      g_bin[b] = 0.0;
      for (int k = 0; k < 4; k++) g_bin[b] += w[k][b] / r_sw;
      m11 = -r / l_bond;
      m12 = -1.0 / l_bond;
      m21 = 1.0 / c_rf;
      m22 = -g_bin[b] / c_rf;
      mu = (m11 + m22) / 2;
      det = m11 * m22 - m12 * m21;
      nu2 = mu * mu - det;
      x = nu2 * h * h;
      if (x > 1e-6) begin
        nu = $sqrt(nu2);
        e1 = $exp((mu + nu) * h);
        e2 = $exp((mu - nu) * h);
        c = (e1 + e2) / 2;
        sn = (e1 - e2) / (2 * nu);
      end else if (x < -1e-6) begin
        nu = $sqrt(-nu2);
        c = $exp(mu * h) * $cos(nu * h);
        sn = $exp(mu * h) * $sin(nu * h) / nu;
      end else begin
        c = $exp(mu * h) * (1 + x / 2 + x * x / 24);
        sn = $exp(mu * h) * h * (1 + x / 6 + x * x / 120);
      end
      phi[b][0] = c + sn * (m11 - mu);
      phi[b][1] = sn * m12;
      phi[b][2] = sn * m21;
      phi[b][3] = c + sn * (m22 - mu);
      // second row of M^-1 (exp(M h) - 1), M^-1 = [m22, -m12; -m21, m11] / det
      psi[b][0] = (-m21 * (phi[b][0] - 1) + m11 * phi[b][2]) / det;
      psi[b][1] = (-m21 * phi[b][1] + m11 * (phi[b][3] - 1)) / det;
      // |eigenvalues of exp(M h)| = exp(Re(mu +- nu) h) < 1 while det M > 0 and tr M < 0
      if (!(det > 0.0 && mu < 0.0))
        $fatal(1, "rx_model: bond step at bin %0d is not damped (det %g, trace %g)", b, det, 2 * mu);
    end
  endtask

  // ONE STEP
  task automatic step;
    real t, v_oc, g_all, g_sum, v_inf, i_inf, di, tau, decay, share, to, pole, line, z_last;
    real g[4], dv[4], dq[4];
    int bin;

    // SOURCE
    // b at the middle of each hold, the LO's phase at the step's midpoint
    bin = int'(n % longint'(STEPS_PER_LO));
    if (n % longint'(HOLD_STEPS) == 0) begin
      t = (n + HOLD_STEPS / 2.0) * h;
      b_re = 0.0;
      b_im = 0.0;
      for (int i = 0; i < n_tones; i++) begin
        b_re += tone_v[i] * $cos(2.0 * PI * (tone_f[i] - f_lo) * t);
        b_im += tone_v[i] * $sin(2.0 * PI * (tone_f[i] - f_lo) * t);
      end
    end
    v_oc = lo_cos[bin] * b_im + lo_sin[bin] * b_re;

    // switch conductances at this step of the LO period
    for (int k = 0; k < 4; k++) g[k] = w[k][bin] / r_sw;

    // RF NODE
    // c_rf dv_rf/dt = i_rf + sum g_k (v_k - v_rf), l_bond di_rf/dt = v_oc - (r_s + r_bond) i_rf - v_rf,
    // solved exactly over the step; without a bond, i_rf = (v_oc - v_rf)/(r_s + r_bond)
    g_all = 1.0 / (r_s + r_bond);
    g_sum = v_oc / (r_s + r_bond);
    for (int k = 0; k < 4; k++) begin
      g_all += g[k];
      g_sum += g[k] * v[k];
    end
    v_inf = g_sum / g_all;
    if (l_bond > 0.0) begin
      i_inf = (v_oc - v_inf) / (r_s + r_bond);
      // time integral of v_rf - v_inf over the step, per unit time
      share = (psi[bin][0] * (i_rf - i_inf) + psi[bin][1] * (v_rf - v_inf)) / h;
      di = i_rf - i_inf;
      i_rf = i_inf + phi[bin][0] * di + phi[bin][1] * (v_rf - v_inf);
      v_rf = v_inf + phi[bin][2] * di + phi[bin][3] * (v_rf - v_inf);
    end else begin
      tau = c_rf / g_all;
      decay = $exp(-h / tau);
      share = (v_rf - v_inf) * tau * (1.0 - decay) / h;
      v_rf = v_inf + (v_rf - v_inf) * decay;
    end

    // NODES
    // c_t dv_j/dt = g_j (v_rf - v_j) + g_fr (own output - v_j) + g_fi (cross output - v_j) - g_x v_j
    //             + c_fr d(own output - v_j)/dt + c_fi d(cross output - v_j)/dt
    // the banks' capacitance joins c_t, and its far ends move by the outputs' change over the last step
    dv[0] = g_fr * (i_outp - v[0]) + g_fi * (q_outp - v[0]);
    dv[1] = g_fr * (q_outn - v[1]) + g_fi * (i_outp - v[1]);
    dv[2] = g_fr * (i_outn - v[2]) + g_fi * (q_outn - v[2]);
    dv[3] = g_fr * (q_outp - v[3]) + g_fi * (i_outn - v[3]);
    dq[0] = c_fr * dy_i / 2 - c_fi * dy_q / 2;
    dq[1] = c_fr * dy_q / 2 + c_fi * dy_i / 2;
    dq[2] = -c_fr * dy_i / 2 + c_fi * dy_q / 2;
    dq[3] = -c_fr * dy_q / 2 - c_fi * dy_i / 2;
    for (int k = 0; k < 4; k++) dv[k] += g[k] * (v_inf + share - v[k]) - g_x * v[k];
    for (int k = 0; k < 4; k++) v[k] += (dv[k] * h + dq[k]) / (c_t + c_fr + c_fi);

    // AMPLIFIERS
    // y = -a_0 (v_p - v_n) / (1 + w_hp / (s (1 + s / w_l))) / (1 + s / w_p): u the low-pass, y = u - l,
    // dl/dt = w_hp z and dz/dt = w_l (y - z); the poles exact over the step, l by the trapezoid
    pole = $exp(-w_p * h);
    line = $exp(-w_l * h);
    dy_i = y_i;
    dy_q = y_q;
    to = -a_0 * (v[0] - v[2]);
    u_i = to + (u_i - to) * pole;
    z_last = z_i;
    z_i = (u_i - l_i) + (z_i - (u_i - l_i)) * line;
    l_i += w_hp * h * (z_last + z_i) / 2;
    y_i = u_i - l_i;
    to = -a_0 * (v[1] - v[3]);
    u_q = to + (u_q - to) * pole;
    z_last = z_q;
    z_q = (u_q - l_q) + (z_q - (u_q - l_q)) * line;
    l_q += w_hp * h * (z_last + z_q) / 2;
    y_q = u_q - l_q;
    dy_i = y_i - dy_i;
    dy_q = y_q - dy_q;
    pins();

    n++;
  endtask

  // RUN
  initial begin
    int out_fd;
    longint stop_n;
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "rx_model: no +params=FILE");
    if (!$value$plusargs("tones=%s", tones_file)) $fatal(1, "rx_model: no +tones=FILE");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "rx_model: no +out=FILE");
    if (!$value$plusargs("if_code=%d", if_code)) $fatal(1, "rx_model: no +if_code=N");
    if (!$value$plusargs("stop=%f", stop_s)) $fatal(1, "rx_model: no +stop=SECONDS");
    read_params();
    read_tones();
    for (int j = 0; j < 4; j++) v[j] = 0.0;
    h = 1.0 / (STEPS_PER_LO * f_lo);
    if (l_bond < 0.0) $fatal(1, "rx_model: negative bond inductance %g", l_bond);
    if (l_bond > 0.0) bond_steps();
    for (int i = 0; i < STEPS_PER_LO; i++) begin
      lo_cos[i] = $cos(2.0 * PI * (i + 0.5) / STEPS_PER_LO);
      lo_sin[i] = $sin(2.0 * PI * (i + 0.5) / STEPS_PER_LO);
    end
    // one LO period past the stop, so that the last sample is not short of it
    stop_n = longint'($ceil(stop_s / h)) + longint'(STEPS_PER_LO);
    out_fd = open_or_die(out_file, "w");
    $fdisplay(out_fd, "time i_out q_out");
    while (n < stop_n) begin
      step();
      // one sample an LO period, at the same phase of it
      if (n % longint'(STEPS_PER_LO) == 0) $fdisplay(out_fd, "%.9e %.9e %.9e", n * h, i_outp - i_outn, q_outp - q_outn);
    end
    $fclose(out_fd);
    $finish;
  end

endmodule
