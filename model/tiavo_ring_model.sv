// ===========================================================================
// tiavo_ring_model.sv: ring, injection, detector, PPI and prescaler
// ===========================================================================
`timescale 1ns/1fs

module tiavo_ring_model (
  input  logic       ref_clk,
  input  logic [2:0] band,
  input  logic [9:0] dac,
  input  logic [7:0] sel,
  input  logic [1:0] w,
  input  logic       inj_en,
  input  logic       ppi_en,
  input  logic       ring_en,
  input  logic       bias_en,
  input  logic       bias_fast,
  input  real        vdd,
  input  real        drift_mhz,
  input  real        rj_ps,
  output logic       div8_clk,
  output logic       bb_early,
  output logic [7:0] ppi,
  output real        phase_ref,
  output real        offset_ref,
  output logic       pulse_ref
);

  // -------------------------------------------------------------------------
  // Constants and parameters (read from the +params file)
  // -------------------------------------------------------------------------
  localparam real T_EDGE_NS = 1.0e3 / (600.0 * 8.0);   // one edge at 600 MHz
  localparam real TICK_NS   = 1.25;
  localparam int  MAX_TAB   = 16;
  localparam int  MAX_PRC   = 64;

  real f_tab_code [8][MAX_TAB];
  real f_tab_mhz  [8][MAX_TAB];
  int  f_tab_n    [8];
  real prc_x      [MAX_PRC];
  real prc_s      [MAX_PRC];
  int  prc_n;
  real edge_err   [8];                 // edges, signed
  real t_det_ns   [4];                 // REF edge to detector instant, per width trim

  real vdd_nom, dfdv_mhz_per_v;
  real tau_up_ns, tau_dn_ns, kick_up_edges, kick_dn_edges, kick1_up_edges, kick1_dn_edges;
  real kick_codes;
  real bias_tau_ns, fast_step_mhz, fast_tau_ns;
  real dump_kick_n, carry_kick_n, kick_tau_n_ns;   // filtered vbn
  real dump_kick_p, carry_kick_p, kick_tau_p_ns;   // filtered vbp
  real dump_phase_edges, carry_phase_edges;
  int  phase_share;
  real t_pulse_ns, det_offset_edges, det_aperture_edges, det_latency_ns, det_pair;
  real ppi_lag_edges, ppi_aperture_edges, ppi_tcq_ns, div8_tco_ns;
  int  ring_dead, params_ok;

  // -------------------------------------------------------------------------
  // Seeded random numbers (64-bit LCG, Box-Muller)
  // -------------------------------------------------------------------------
  longint unsigned rng;

  function automatic real uniform();
    rng = rng * 64'd6364136223846793005 + 64'd1442695040888963407;
    return (real'(rng >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------
  task automatic load(input string path);
    integer fd, n, b, k;
    reg [8*32-1:0] key;
    reg [8*1024-1:0] line;
    int unknown;
    real v, x;

    for (b = 0; b < 8; b++) f_tab_n[b] = 0;
    for (k = 0; k < 8; k++) edge_err[k] = 0.0;
    prc_n = 0;
    unknown = 0;
    ring_dead = 0;
    params_ok = 0;
    det_pair = 2.0;
    fast_tau_ns = -1.0;
    // the kick deck's figures are required: a file without them stops the model
    dump_kick_n = 0.0;
    carry_kick_n = 0.0;
    kick_tau_n_ns = -1.0;
    dump_kick_p = 0.0;
    carry_kick_p = 0.0;
    kick_tau_p_ns = -1.0;
    phase_share = 0;
    det_aperture_edges = 0.0;
    ppi_aperture_edges = 0.0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("MODEL ERROR: cannot open %s", path);
      $finish;
    end
    while (!$feof(fd)) begin
      key = 0;
      n = $fscanf(fd, "%s", key);
      if (n != 1) break;
      if (key == "#") begin
        n = $fgets(line, fd);
      end else if (key == "f_tab") begin
        n = $fscanf(fd, "%d %f %f", b, x, v);
        if (n == 3 && b >= 0 && b < 8 && f_tab_n[b] < MAX_TAB) begin
          f_tab_code[b][f_tab_n[b]] = x;
          f_tab_mhz[b][f_tab_n[b]]  = v;
          f_tab_n[b]++;
        end
      end else if (key == "prc") begin
        n = $fscanf(fd, "%f %f", x, v);
        if (n == 2 && prc_n < MAX_PRC) begin
          prc_x[prc_n] = x;
          prc_s[prc_n] = v;
          prc_n++;
        end
      end else if (key == "edge_err_ps") begin
        n = $fscanf(fd, "%d %f", k, v);
        if (n == 2 && k >= 0 && k < 8) edge_err[k] = v * 1e-3 / T_EDGE_NS;
      end else if (key == "t_det_ps") begin
        n = $fscanf(fd, "%d %f", k, v);
        if (n == 2 && k >= 0 && k < 4) t_det_ns[k] = v * 1e-3;
      end else begin
        n = $fscanf(fd, "%f", v);
        if      (key == "vdd_nom")         vdd_nom = v;
        else if (key == "dfdv_mhz_per_v")  dfdv_mhz_per_v = v;
        else if (key == "tau_up_ns")       tau_up_ns = v;
        else if (key == "tau_dn_ns")       tau_dn_ns = v;
        else if (key == "kick_up_edges")   kick_up_edges = v;
        else if (key == "kick_dn_edges")   kick_dn_edges = v;
        else if (key == "kick1_up_edges")  kick1_up_edges = v;
        else if (key == "kick1_dn_edges")  kick1_dn_edges = v;
        else if (key == "kick_codes")      kick_codes = v;
        else if (key == "bias_settle_us")  bias_tau_ns = v * 1e3 / $ln(2000.0);
        else if (key == "fast_step_mhz")   fast_step_mhz = v;
        else if (key == "fast_tau_ns")     fast_tau_ns = v;
        else if (key == "dump_kick_n")     dump_kick_n = v;
        else if (key == "carry_kick_n")    carry_kick_n = v;
        else if (key == "kick_tau_n_ns")   kick_tau_n_ns = v;
        else if (key == "dump_kick_p")     dump_kick_p = v;
        else if (key == "carry_kick_p")    carry_kick_p = v;
        else if (key == "kick_tau_p_ns")   kick_tau_p_ns = v;
        // a file of the one-state fit (the 300 kHz vbn filter) fills the vbp state alone
        else if (key == "dump_kick")       dump_kick_p = v;
        else if (key == "carry_kick")      carry_kick_p = v;
        else if (key == "kick_tau_ns")     begin kick_tau_p_ns = v; kick_tau_n_ns = v; end
        else if (key == "dump_phase_edges") begin dump_phase_edges = v; phase_share++; end
        else if (key == "carry_phase_edges") begin carry_phase_edges = v; phase_share++; end
        else if (key == "t_pulse_ps")      t_pulse_ns = v * 1e-3;
        else if (key == "det_offset_ps")   det_offset_edges = v * 1e-3 / T_EDGE_NS;
        else if (key == "det_aperture_ps") det_aperture_edges = v * 1e-3 / T_EDGE_NS;
        else if (key == "det_latency_ps")  det_latency_ns = v * 1e-3;
        else if (key == "det_pair")        det_pair = v;
        else if (key == "ppi_lag_edges")   ppi_lag_edges = v;
        else if (key == "ppi_aperture_ps") ppi_aperture_edges = v * 1e-3 / T_EDGE_NS;
        else if (key == "ppi_tcq_ps")      ppi_tcq_ns = v * 1e-3;
        else if (key == "div8_tco_ps")     div8_tco_ns = v * 1e-3;
        else if (key == "ring_dead")       ring_dead = int'(v);
        else if (key == "end")             params_ok = 1;
        else begin
          $display("MODEL ERROR: unknown parameter in %0s", path);
          unknown++;
        end
      end
    end
    $fclose(fd);
    if (fast_tau_ns < 0.0) fast_tau_ns = tau_dn_ns;
    if (unknown != 0 || (phase_share != 0 && phase_share != 2)) params_ok = 0;
    if (tau_up_ns <= 0.0 || tau_dn_ns <= 0.0 || bias_tau_ns <= 0.0 || kick_codes < 2.0 ||
        kick_tau_n_ns <= 0.0 || kick_tau_p_ns <= 0.0 ||
        vdd_nom <= 0.0 || t_pulse_ns <= 0.0 || t_det_ns[0] <= 0.0 || t_det_ns[3] <= 0.0)
      params_ok = 0;

    // PRC points in order of offset; a point 8 edges or more past the first repeats it
    for (int i = 1; i < prc_n; i++)
      for (int j = i; j > 0 && prc_x[j] < prc_x[j-1]; j--) begin
        x = prc_x[j]; prc_x[j] = prc_x[j-1]; prc_x[j-1] = x;
        v = prc_s[j]; prc_s[j] = prc_s[j-1]; prc_s[j-1] = v;
      end
    while (prc_n > 1 && prc_x[prc_n-1] >= prc_x[0] + 8.0 - 1e-6) prc_n--;
    if (!params_ok || prc_n < 4 || f_tab_n[0] < 2) begin
      $display("MODEL ERROR: parameter file %s incomplete (end %0d, prc %0d, band 0 %0d)",
               path, params_ok, prc_n, f_tab_n[0]);
      params_ok = 0;
      $finish;
    end
  endtask

  // -------------------------------------------------------------------------
  // Curves
  // -------------------------------------------------------------------------
  function automatic real wrap8(input real x);
    return x - 8.0 * $floor((x + 4.0) / 8.0);
  endfunction

  // free-running f(band, code) in MHz, linear between the measured codes
  function automatic real f_table(input int b, input real code);
    int n, k;
    n = f_tab_n[b];
    if (n < 2) return 0.0;
    k = 0;
    while (k < n - 2 && code > f_tab_code[b][k+1]) k++;
    return f_tab_mhz[b][k] + (code - f_tab_code[b][k]) *
           (f_tab_mhz[b][k+1] - f_tab_mhz[b][k]) / (f_tab_code[b][k+1] - f_tab_code[b][k]);
  endfunction

  // phase response: correction in edges (+ = advanced) against the pulse's offset x in
  // edges, interpolated in the measured table; the table repeats every 8 edges, so an offset
  // is taken into the 8 edges from its first point and the gap at the end closes on that
  // first point
  function automatic real prc(input real x_in);
    real x, xa, xb, sa, sb;
    int k;
    x = prc_x[0] + (x_in - prc_x[0]) - 8.0 * $floor((x_in - prc_x[0]) / 8.0);
    if (x >= prc_x[prc_n-1]) begin
      xa = prc_x[prc_n-1];  sa = prc_s[prc_n-1];
      xb = prc_x[0] + 8.0;  sb = prc_s[0];
      if (xb - xa < 1e-6) return sa;
    end else begin
      k = 0;
      while (x >= prc_x[k+1]) k++;
      xa = prc_x[k];   sa = prc_s[k];
      xb = prc_x[k+1]; sb = prc_s[k+1];
    end
    return sa + (x - xa) * (sb - sa) / (xb - xa);
  endfunction

  // stable zero of the PRC (the correction falls through zero) and its largest correction
  function automatic real prc_zero();
    for (int k = 0; k < prc_n - 1; k++)
      if (prc_s[k] > 0.0 && prc_s[k+1] <= 0.0)
        return prc_x[k] - prc_s[k] * (prc_x[k+1] - prc_x[k]) / (prc_s[k+1] - prc_s[k]);
    return 0.0;
  endfunction

  function automatic real prc_peak();
    real peak;
    peak = 0.0;
    for (int k = 0; k < prc_n; k++) begin
      if (prc_s[k] > peak) peak = prc_s[k];
      if (-prc_s[k] > peak) peak = -prc_s[k];
    end
    return peak;
  endfunction

  // -------------------------------------------------------------------------
  // Ring phase integrator
  // -------------------------------------------------------------------------
  real    phi;               // edges since the ring started, unwrapped
  real    t_last;            // ns, time phi was last brought up to date
  real    f_now;             // edges per ns
  real    f_code_mhz;        // the code's frequency after the ring's step response
  real    t_bias_on, t_fast_off;
  real    tau_now;           // ns, time constant of the last code step
  real    f_kick_n_mhz;      // the filtered vbn's share of the code steps, decaying
  real    f_kick_p_mhz;      // the same for vbp
  longint div8_count;
  int     dac_prev;

  function automatic real phase_at(input real t);
    return phi + f_now * (t - t_last);
  endfunction

  task automatic update(input real t);
    real dt, target, bias, fast, f_mhz;
    if (!params_ok) return;
    dt = t - t_last;
    phi = phase_at(t);
    t_last = t;

    target = f_table(int'(band), real'(dac));
    f_code_mhz = target + (f_code_mhz - target) * $exp(-dt / tau_now);
    f_kick_n_mhz = f_kick_n_mhz * $exp(-dt / kick_tau_n_ns);
    f_kick_p_mhz = f_kick_p_mhz * $exp(-dt / kick_tau_p_ns);

    bias = bias_en ? 1.0 - $exp(-(t - t_bias_on) / bias_tau_ns) : 0.0;
    fast = bias_fast ? 0.0 : fast_step_mhz * (1.0 - $exp(-(t - t_fast_off) / fast_tau_ns));
    f_mhz = bias * (f_code_mhz + f_kick_n_mhz + f_kick_p_mhz) + fast + dfdv_mhz_per_v * (vdd - vdd_nom) +
            drift_mhz;

    if (!ring_en || !bias_en || ring_dead != 0 || f_mhz < 50.0) f_now = 0.0;
    else f_now = 8.0 * f_mhz * 1e-3;
  endtask

  // bias start and the filter's bypass
  always @(posedge bias_en) t_bias_on = $realtime;

  // the bypass ties both filtered nodes to the core, which takes their kicks in ns
  always @(posedge bias_fast) begin
    update($realtime);
    f_kick_n_mhz = 0.0;
    f_kick_p_mhz = 0.0;
  end
  always @(negedge bias_fast) begin
    update($realtime);
    t_fast_off = $realtime;
  end

  // code step: the phase kick, from the one-code kick to the kick_codes one and no further,
  // then the frequency follows with the ring's time constant. The six low DAC bits steer
  // their current to a dump, so only a step that changes the high bits kicks; the ring
  // deck's kicks are of steps across such a carry.
  localparam int DUMP_BITS = 6;

  function automatic real kick(input real k1, input real kn, input int steps);
    real u;
    u = real'(steps - 1) / (kick_codes - 1.0);
    if (u > 1.0) u = 1.0;
    return k1 + (kn - k1) * u;
  endfunction

  // With the filter in use a code step also moves the filtered bias through the legs'
  // drains: a dumped bit's drain swings between the rail and the dump and opposes its own
  // step, a high bit's leg collapses or recovers and adds to it. The bias is two RC states,
  // vbn and vbp, each with its own time constant, and each takes a fraction of the step's
  // own frequency change per code of each group.
  // Where the kick deck's first window is given (dump_phase_edges, carry_phase_edges), the
  // ring's phase moves at once by a share of each group's change, in place of the ring
  // deck's carry kick: that deck read its kick on the schematic at its own code, and the
  // drawn ring's dip after a carry is several times larger and differs from carry to carry.
  always @(dac or band or ring_en or bias_en or bias_fast) begin
    real f_set, k_mhz;
    int  d_low, d_high;
    bit  carry;
    update($realtime);
    f_set = f_table(int'(band), real'(dac));
    if (params_ok && dac_prev >= 0 && int'(dac) != dac_prev) begin
      carry = (int'(dac) >> DUMP_BITS) != (dac_prev >> DUMP_BITS);
      d_low = (int'(dac) % (1 << DUMP_BITS)) - (dac_prev % (1 << DUMP_BITS));
      d_high = ((int'(dac) >> DUMP_BITS) - (dac_prev >> DUMP_BITS)) << DUMP_BITS;
      tau_now = (int'(dac) > dac_prev) ? tau_up_ns : tau_dn_ns;

      if (!bias_fast) begin
        k_mhz = (f_set - f_table(int'(band), real'(dac_prev))) / real'(int'(dac) - dac_prev);
        f_kick_n_mhz = f_kick_n_mhz +
                       k_mhz * (carry_kick_n * real'(d_high) - dump_kick_n * real'(d_low));
        f_kick_p_mhz = f_kick_p_mhz +
                       k_mhz * (carry_kick_p * real'(d_high) - dump_kick_p * real'(d_low));
      end

      if (!bias_fast && phase_share != 0)
        phi = phi + dump_phase_edges * real'(d_low) + carry_phase_edges * real'(d_high);
      else if (carry && int'(dac) > dac_prev)
        phi = phi + kick(kick1_up_edges, kick_up_edges, int'(dac) - dac_prev);
      else if (carry)
        phi = phi + kick(kick1_dn_edges, kick_dn_edges, dac_prev - int'(dac));
    end else if (params_ok && dac_prev < 0) begin
      f_code_mhz = f_set;
    end
    dac_prev = int'(dac);
  end

  // bench phase shift: moves the ring's phase by a number of edges (positive advances it),
  // as a transistor bench moves REF's phase against the ring
  task automatic shift(input real edges);
    update($realtime);
    phi = phi + edges;
  endtask

  // power-on: the ring at a random phase, the bias starting now
  task automatic restart(input int seed);
    rng = 64'(seed) * 64'd2654435761 + 64'd12345;
    phi = 8.0 * uniform();
    t_last = $realtime;
    f_now = 0.0;
    f_code_mhz = 0.0;
    f_kick_n_mhz = 0.0;
    f_kick_p_mhz = 0.0;
    t_bias_on = $realtime;
    t_fast_off = $realtime;
    div8_count = 0;
    dac_prev = -1;
    tau_now = tau_up_ns;
    div8_clk = 1'b0;
    bb_early = 1'b0;
    ppi = 8'h00;
    phase_ref = 0.0;
    offset_ref = 0.0;
    pulse_ref = 1'b0;
  endtask

  // prescaler: one DIV8 period for every 64 edges; a correction that moves the phase back
  // across a boundary does not take back the edge already made
  initial begin
    string path;
    int seed;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if ($value$plusargs("params=%s", path)) load(path);
    restart(seed);
    forever begin
      real wait_ns, to_next;
      update($realtime);
      if (longint'($floor(phi / 32.0)) > div8_count) begin
        div8_count = longint'($floor(phi / 32.0));
        div8_clk <= #(div8_tco_ns) div8_count[0];
      end
      wait_ns = TICK_NS;
      if (f_now > 0.0) begin
        to_next = (32.0 * real'(div8_count + 1) - phi) / f_now;
        if (to_next < wait_ns) wait_ns = to_next + 1e-6;
      end
      #(wait_ns);
    end
  end

  // -------------------------------------------------------------------------
  // Detector, PPI and injection pulse, once a reference cycle
  // -------------------------------------------------------------------------
  real early_next;
  real rj_edges;

  // detector: sign of the fixed pair (det_pair, det_pair + 4) at its clock; + = ring early
  task automatic detect();
    real u;
    u = wrap8(phase_at($realtime) + rj_edges + det_offset_edges
              - (det_pair + edge_err[int'(det_pair)]));
    if (u > -det_aperture_edges / 2.0 && u < det_aperture_edges / 2.0)
      early_next = (uniform() < 0.5) ? 1.0 : 0.0;
    else
      early_next = (u >= 0.0) ? 1.0 : 0.0;
  endtask

  // PPI: q_k = 1 when ph_k is above ph_(k+4); a flop inside its aperture decides at random
  task automatic sample_ppi();
    real u, p;
    logic [7:0] q;
    p = phase_at($realtime) + rj_edges + ppi_lag_edges;
    for (int k = 0; k < 8; k++) begin
      u = wrap8(p - (real'(k) + edge_err[k]));
      if ((u > -ppi_aperture_edges / 2.0 && u < ppi_aperture_edges / 2.0) ||
          u < -4.0 + ppi_aperture_edges / 2.0 || u > 4.0 - ppi_aperture_edges / 2.0)
        q[k] = (uniform() < 0.5);
      else
        q[k] = (u >= 0.0);
    end
    ppi <= #(ppi_tcq_ns) q;
  endtask

  // injection on the selected edge: the PRC at the pulse's offset, applied at its centre
  task automatic inject(input logic [7:0] s, input logic en);
    real x;
    pulse_ref = en && (s != 8'h00);
    if (!pulse_ref) return;
    update($realtime);
    for (int k = 0; k < 8; k++)
      if (s[k]) begin
        x = wrap8(phi - (real'(k) + edge_err[k]));
        offset_ref = x;
        phi = phi + prc(x);
      end
  endtask

  always @(posedge ref_clk) begin
    logic [7:0] s;
    logic       en, pen;
    real        t_det;
    s = sel;
    en = inj_en;
    pen = ppi_en;
    t_det = t_det_ns[w];
    rj_edges = gauss() * rj_ps * 1e-3 / T_EDGE_NS;
    phase_ref = phase_at($realtime) + rj_edges;

    if (t_det <= t_pulse_ns) begin
      #(t_det);
      detect();
      if (pen) sample_ppi();
      #(t_pulse_ns - t_det);
      inject(s, en);
    end else begin
      #(t_pulse_ns);
      inject(s, en);
      #(t_det - t_pulse_ns);
      detect();
      if (pen) sample_ppi();
    end
  end

  // the decision is retimed on REF low
  always @(negedge ref_clk) bb_early <= #(det_latency_ns) (early_next > 0.5);

endmodule
