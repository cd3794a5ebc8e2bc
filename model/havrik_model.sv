// Real-number model of the Havrik loop around rtl/havrik_logic.sv
`timescale 1ps/1fs

// Integral code of the logic, as a 7.8 fixed-point vector
`ifndef HAVRIK_INTEGRAL
`define HAVRIK_INTEGRAL logic_core.integral
`endif

module havrik_dco_model (
  input  logic         run,
  input  logic         pol,
  input  logic [4:0]   band,
  input  logic [126:0] fine,
  input  logic [2:0]   prop,
  input  real          t0_ps,
  input  real          band_gain,
  input  real          fine_gain,
  input  real          prop_gain,
  input  real          start_ps,
  output logic         out
);
  function automatic real period_ps();
    return t0_ps * (1.0 + band_gain * band + fine_gain * $countones(fine)
                    + prop_gain * 0.5 * prop);
  endfunction

  initial out = 1'b0;

  always @(negedge run) out = (pol === 1'b1);

  // Codes are read at every half-cycle edge. A change lands up to half a cycle
  // late, which costs about 0.03 ps of phase for one fine unit.
  always begin
    wait (run === 1'b1);
    out = (pol === 1'b1);
    #(start_ps);
    while (run === 1'b1) begin
      #(0.5 * period_ps());
      if (run === 1'b1) out = ~out;
    end
  end
endmodule


module havrik_div_model (
  input  logic       dco,
  input  logic       run,
  input  logic       ref_clk,
  input  logic [3:0] p,
  input  logic [1:0] s,
  input  real        delay_ps,
  /* verilator lint_off MULTIDRIVEN */
  output logic       fb,
  /* verilator lint_on MULTIDRIVEN */
  output logic       tcr
);
  int count;
  int modulus;
  int since_tc;

  initial begin
    fb = 1'b0;
    tcr = 1'b0;
    count = 0;
    since_tc = 0;
  end

  // Counters load N' at the run edge
  always @(posedge run) begin
    count = 0;
    modulus = 3 * int'(p) + int'(s);
  end

  always @(posedge dco) if (run === 1'b1) begin
    count++;
    since_tc++;
    if (since_tc == 3) tcr <= #(delay_ps) 1'b0;  // one prescaler cycle wide
    if (count >= modulus) begin
      count = 0;
      modulus = 3 * int'(p) + int'(s);
      since_tc = 0;
      fb <= #(delay_ps) 1'b1;
      tcr <= #(delay_ps) 1'b1;
    end
  end

  always @(negedge ref_clk) fb <= 1'b0;
endmodule


module havrik_bbpd_model (
  input  logic ref_clk,
  input  logic fb,
  input  real  offset_ps,
  input  real  tcq_ps,
  output logic early
);
  realtime fb_rise = -1.0e12;

  initial early = 1'b0;

  always @(posedge fb) fb_rise = $realtime;

  always @(posedge ref_clk) begin
    realtime sample;
    logic decision;
    real waited;
    sample = $realtime + offset_ps;
    waited = (offset_ps > 0.0) ? offset_ps : 0.0;
    #(waited);
    decision = (fb === 1'b1) && (fb_rise < sample);
    early <= #((tcq_ps > waited) ? tcq_ps - waited : 0.0) decision;
  end
endmodule


module havrik_model;
  localparam int MAX_CYCLES = 20000;
  localparam int LOCK_CYCLES = 20;
  localparam real LOCK_BOUND_PS = 7.5;
  localparam real LOCK_DRIFT_PS = 0.2;

  // Run settings
  int  n_div = 25;
  int  band_code = -1;
  int  cycles = 75;
  int  expect_lock = 1;
  real ref_mhz = 250.0;
  real ref_offset_ps = 20.0;
  int  ref_align = 1;
  string log_path = "";
  string edge_path = "";
  string phase_path = "";

  // DCO, divider and BBPD parameters
  real dco_t0_ps = 78.80;
  real dco_band_gain = 0.0812;
  real dco_fine_gain = 8.73e-4;
  real dco_prop_gain = -1.0;
  real dco_start_ps = 0.0;
  real div_delay_ps = 60.0;
  real bbpd_offset_ps = 0.0;
  real bbpd_tcq_ps = 30.0;

  // Presets, computed unless given
  int preset_fine = -1;
  int wake_m = -1;
  int preset_pol = -1;

  real ref_period_ps;
  real wake_residual_ps;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic early;
  logic tcr;
  logic fb;
  logic clk_out;

  logic [4:0]   band;
  logic [126:0] fine;
  logic [2:0]   prop;
  logic         pol;
  logic [3:0]   p;
  logic [1:0]   s;
  logic         run_req;

  logic [4:0] n_port;
  logic [4:0] band_port;
  logic [6:0] fine_port;
  logic       pol_port;
  logic [3:0] m_port;

  havrik_logic logic_core (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .early       (early),
    .tcr         (tcr),
    .n_div       (n_port),
    .preset_band (band_port),
    .preset_fine (fine_port),
    .preset_pol  (pol_port),
    .wake_m      (m_port),
    .band        (band),
    .fine        (fine),
    .prop        (prop),
    .pol         (pol),
    .p           (p),
    .s           (s),
    .run_req     (run_req)
  );

  havrik_dco_model dco (
    .run (run), .pol (pol), .band (band), .fine (fine), .prop (prop),
    .t0_ps (dco_t0_ps), .band_gain (dco_band_gain), .fine_gain (dco_fine_gain),
    .prop_gain (dco_prop_gain), .start_ps (dco_start_ps), .out (clk_out)
  );

  havrik_div_model divider (
    .dco (clk_out), .run (run), .ref_clk (ref_clk), .p (p), .s (s),
    .delay_ps (div_delay_ps), .fb (fb), .tcr (tcr)
  );

  havrik_bbpd_model bbpd (
    .ref_clk (ref_clk), .fb (fb), .offset_ps (bbpd_offset_ps), .tcq_ps (bbpd_tcq_ps),
    .early (early)
  );

  function automatic real dco_period_ps(int band_value, real fine_units, real prop_units);
    return dco_t0_ps * (1.0 + dco_band_gain * band_value + dco_fine_gain * fine_units
                        + dco_prop_gain * prop_units);
  endfunction

  // Fine code, not rounded, that puts the DCO at N times the reference
  function automatic real exact_fine(int band_value, real target_ps);
    return (target_ps / dco_t0_ps - 1.0 - dco_band_gain * band_value) / dco_fine_gain;
  endfunction

  function automatic int fine_for_target(int band_value, real target_ps);
    real exact;
    exact = exact_fine(band_value, target_ps);
    if (exact < 0.0) return 0;
    if (exact > 127.0) return 127;
    return int'(exact);
  endfunction

  // Band whose fine code for the target lies nearest mid-array
  function automatic int band_for_target(real target_ps);
    int best;
    real distance, best_distance;
    best = 0;
    best_distance = 1.0e9;
    for (int b = 0; b < 32; b++) begin
      distance = exact_fine(b, target_ps) - 63.5;
      if (distance < 0.0) distance = -distance;
      if (distance < best_distance) begin
        best = b;
        best_distance = distance;
      end
    end
    return best;
  endfunction

  // Time from the run edge to the first fb edge, for a first period of N - m
  function automatic real first_fb_ps(int m, int polarity, real period);
    return dco_start_ps + div_delay_ps + (n_div - m - 0.5 + 0.5 * polarity) * period;
  endfunction

  // Reference and retime
  int cycle = -1;
  realtime ref_shift = 0.0;
  realtime last_ref_edge = 0.0;
  realtime rise_time [0:MAX_CYCLES];
  realtime release_time = -1.0;

  task automatic reference_edge(input logic level);
    last_ref_edge = $realtime;
    ref_clk = level;
  endtask

  // The loop starts from run: edge R0 is cycle 0, and the reference moves by
  // ref_shift from F0 on so that R1 lands ref_offset_ps after the first fb edge.
  initial begin : reference
    realtime base;
    int half;
    wait (ref_period_ps > 0.0);
    base = 1000.0;
    half = 0;

    forever begin
      #(base + half * 0.5 * ref_period_ps + ref_shift - $realtime);
      if (half % 2 == 0) begin
        reference_edge(1'b1);
        if (!run && run_req === 1'b1 && cycle < 0) begin
          run = 1'b1;
          cycle = 0;
          rise_time[0] = $realtime;
          wake_residual_ps = first_fb_ps(int'(m_port), int'(pol),
                                         dco_period_ps(int'(band), $countones(fine), 0.5 * prop))
                             - ref_period_ps;
          ref_shift = ref_offset_ps + (ref_align != 0 ? wake_residual_ps : 0.0);
        end else if (cycle >= 0) begin
          run = run_req;
          cycle++;
          if (cycle <= MAX_CYCLES) rise_time[cycle] = $realtime;
        end
      end else begin
        reference_edge(1'b0);
      end
      half++;
    end
  end

  initial begin : reset
    wait (ref_period_ps > 0.0);
    #(1000.0 + 1.25 * ref_period_ps);
    rst_n = 1'b1;
    release_time = $realtime;
  end

  // Phase error per cycle
  real phase_ps [0:MAX_CYCLES];
  bit  phase_valid [0:MAX_CYCLES];
  realtime fb_time = -1.0e12;
  realtime last_fall = 0.0;
  int assert_failures = 0;
  int log_file = 0;
  int edge_file = 0;

  always @(posedge fb) fb_time = $realtime;

  always @(posedge clk_out) if (edge_file != 0) $fwrite(edge_file, "%.3f\n", $realtime);

  function automatic real integral_code();
    return real'(`HAVRIK_INTEGRAL) / 256.0;
  endfunction

  always @(negedge ref_clk) if (cycle >= 1 && cycle <= MAX_CYCLES) begin
    int k;
    k = cycle;
    phase_valid[k] = (fb_time > last_fall);
    phase_ps[k] = phase_valid[k] ? fb_time - rise_time[k] : 0.0;
    last_fall = $realtime;
    #1.0;
    if (log_file != 0) begin
      if (phase_valid[k])
        $fwrite(log_file, "%0d %.4f %.3f %0d %0d %0d %.4f %0d\n", k, rise_time[k] / 1000.0,
                phase_ps[k], early, $countones(fine), prop, integral_code(), band);
      else
        $fwrite(log_file, "%0d %.4f nan %0d %0d %0d %.4f %0d\n", k, rise_time[k] / 1000.0,
                early, $countones(fine), prop, integral_code(), band);
    end
    if (k == cycles) finish_run();
  end
  always @(negedge ref_clk) if (cycle < 1) last_fall = $realtime;

  // Invariant checks
  task automatic fail(input string message);
    assert_failures++;
    if (assert_failures <= 10) $display("ASSERT %0t: %s", $realtime, message);
  endtask

  always @(band or fine or prop or pol or p or s or run_req)
    if (release_time >= 0.0 && $realtime != last_ref_edge)
      fail($sformatf("code changed %.3f ps after a reference edge", $realtime - last_ref_edge));

  always @(ref_clk) if (release_time >= 0.0) begin
    #0.001;
    // Icarus 13 misreads $isunknown on some wide concatenations, so each port is checked alone
    if ($isunknown(band) || $isunknown(fine) || $isunknown(prop) || $isunknown(pol)
        || $isunknown(p) || $isunknown(s) || $isunknown(run_req))
      fail("unknown value on a logic output");
    if (fine !== (127'(1) << $countones(fine)) - 127'(1))
      fail("fine code is not a thermometer");
  end

  // Lock figures over phase_ps[1:last]
  int  cycles_to_within;
  int  cycles_to_settle;
  int  locked;
  real drift_ps;
  real last_min_ps;
  real last_max_ps;

  task automatic lock_figures(input int last);
    real sum_x, sum_y, sum_xy, sum_xx, x;
    int first;
    cycles_to_within = -1;
    cycles_to_settle = -1;
    for (int k = 1; k <= last; k++) begin
      bit in_bound;
      in_bound = phase_valid[k] && (phase_ps[k] <= LOCK_BOUND_PS) && (phase_ps[k] >= -LOCK_BOUND_PS);
      if (in_bound && cycles_to_within < 0) cycles_to_within = k;
      if (in_bound && cycles_to_settle < 0) cycles_to_settle = k;
      if (!in_bound) cycles_to_settle = -1;
    end

    locked = 0;
    drift_ps = 0.0;
    last_min_ps = 0.0;
    last_max_ps = 0.0;
    if (last < LOCK_CYCLES) return;
    first = last - LOCK_CYCLES + 1;
    sum_x = 0.0; sum_y = 0.0; sum_xy = 0.0; sum_xx = 0.0;
    last_min_ps = phase_ps[first];
    last_max_ps = phase_ps[first];
    for (int k = first; k <= last; k++) begin
      x = k - first;
      sum_x += x;
      sum_y += phase_ps[k];
      sum_xy += x * phase_ps[k];
      sum_xx += x * x;
      if (phase_ps[k] < last_min_ps) last_min_ps = phase_ps[k];
      if (phase_ps[k] > last_max_ps) last_max_ps = phase_ps[k];
    end
    drift_ps = (LOCK_CYCLES * sum_xy - sum_x * sum_y) / (LOCK_CYCLES * sum_xx - sum_x * sum_x);
    locked = (cycles_to_settle >= 1 && cycles_to_settle <= first
              && drift_ps < LOCK_DRIFT_PS && drift_ps > -LOCK_DRIFT_PS) ? 1 : 0;
  endtask

  task automatic print_lock_figures();
    $display("locked = %0d", locked);
    $display("cycles_to_within = %0d", cycles_to_within);
    $display("cycles_to_lock = %0d", cycles_to_settle);
    $display("last20_min_ps = %.3f", last_min_ps);
    $display("last20_max_ps = %.3f", last_max_ps);
    $display("last20_drift_ps = %.4f", drift_ps);
  endtask

  task automatic finish_run();
    lock_figures(cycles);
    if (expect_lock != 0)
      for (int k = cycles - LOCK_CYCLES + 1; k <= cycles; k++)
        if (k >= 1 && !(phase_valid[k] && phase_ps[k] < LOCK_BOUND_PS && phase_ps[k] > -LOCK_BOUND_PS))
          fail($sformatf("cycle %0d phase outside 7.5 ps in a locked run", k));
    if (expect_lock != 0 && locked == 0) fail("the loop did not lock");
    print_lock_figures();
    $display("lock_time_ns = %.1f", locked != 0 ? cycles_to_settle * ref_period_ps / 1000.0 : -1.0);
    $display("first_phase_ps = %.3f", phase_ps[1]);
    $display("final_integral = %.4f", integral_code());
    $display("final_fine = %0d", $countones(fine));
    $display("final_band = %0d", band);
    $display("assert_failures = %0d", assert_failures);
    if (log_file != 0) $fclose(log_file);
    if (edge_file != 0) $fclose(edge_file);
    if (assert_failures > 0) $fatal(1, "%0d checks failed", assert_failures);
    $finish;
  endtask

  // Judge a list of phase errors instead of running the loop
  task automatic judge_phase_file();
    int file, count, got;
    real value;
    file = $fopen(phase_path, "r");
    if (file == 0) $fatal(1, "can't open %s", phase_path);
    count = 0;
    while (!$feof(file)) begin
      got = $fscanf(file, " %f", value);
      if (got == 1) begin
        if (count == MAX_CYCLES) $fatal(1, "%s: more than %0d values", phase_path, MAX_CYCLES);
        count++;
        phase_ps[count] = value;
        phase_valid[count] = 1'b1;
      end else if (!$feof(file)) begin
        $fatal(1, "%s: value %0d is not a number", phase_path, count + 1);
      end
    end
    $fclose(file);
    if (count < LOCK_CYCLES) $fatal(1, "%s: %0d values, the lock test needs %0d", phase_path, count, LOCK_CYCLES);
    lock_figures(count);
    print_lock_figures();
    $finish;
  endtask

  // Settings
  initial begin
    real target_ps, period;
    int half_cycles;

    void'($value$plusargs("n_div=%d", n_div));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("expect_lock=%d", expect_lock));
    void'($value$plusargs("ref_mhz=%f", ref_mhz));
    void'($value$plusargs("ref_offset_ps=%f", ref_offset_ps));
    void'($value$plusargs("ref_align=%d", ref_align));
    void'($value$plusargs("dco_t0_ps=%f", dco_t0_ps));
    void'($value$plusargs("dco_band_gain=%f", dco_band_gain));
    void'($value$plusargs("dco_fine_gain=%f", dco_fine_gain));
    void'($value$plusargs("dco_prop_gain=%f", dco_prop_gain));
    void'($value$plusargs("dco_start_ps=%f", dco_start_ps));
    void'($value$plusargs("div_delay_ps=%f", div_delay_ps));
    void'($value$plusargs("bbpd_offset_ps=%f", bbpd_offset_ps));
    void'($value$plusargs("bbpd_tcq_ps=%f", bbpd_tcq_ps));
    void'($value$plusargs("preset_fine=%d", preset_fine));
    void'($value$plusargs("wake_m=%d", wake_m));
    void'($value$plusargs("pol=%d", preset_pol));
    void'($value$plusargs("log=%s", log_path));
    void'($value$plusargs("edges=%s", edge_path));
    void'($value$plusargs("phases=%s", phase_path));

    if (phase_path != "") judge_phase_file();

    if (dco_prop_gain < 0.0) dco_prop_gain = dco_fine_gain;
    if (cycles < LOCK_CYCLES || cycles > MAX_CYCLES) $fatal(1, "cycles must be %0d..%0d", LOCK_CYCLES, MAX_CYCLES);
    if (n_div < 20 || n_div > 26) $fatal(1, "n_div must be 20..26");
    ref_period_ps = 1.0e6 / ref_mhz;
    target_ps = ref_period_ps / n_div;

    if (band_code < 0) band_code = band_for_target(target_ps);
    if (preset_fine < 0) begin
      preset_fine = fine_for_target(band_code, target_ps);
      if (preset_fine - exact_fine(band_code, target_ps) > 1.0
          || exact_fine(band_code, target_ps) - preset_fine > 1.0)
        fail($sformatf("band %0d can't reach the target within a fine unit", band_code));
    end
    period = dco_period_ps(band_code, preset_fine, 0.0);

    // Half DCO cycles by which the first period must be short: h = 2m + 1 - pol
    if (wake_m < 0 || preset_pol < 0) begin
      half_cycles = int'(2.0 * (dco_start_ps + div_delay_ps + n_div * period - ref_period_ps) / period);
      if (half_cycles < 0) half_cycles = 0;
      if (half_cycles > 31) half_cycles = 31;
      preset_pol = (half_cycles % 2 == 0) ? 1 : 0;
      wake_m = (half_cycles + preset_pol - 1) / 2;
    end

    n_port = 5'(n_div);
    band_port = 5'(band_code);
    fine_port = 7'(preset_fine);
    pol_port = preset_pol[0];
    m_port = 4'(wake_m);

    $display("n_div = %0d", n_div);
    $display("preset_band = %0d", band_code);
    $display("preset_fine = %0d", preset_fine);
    $display("preset_freq_ghz = %.6f", 1000.0 / period);
    $display("target_freq_ghz = %.6f", 1000.0 / target_ps);
    $display("wake_m = %0d", wake_m);
    $display("preset_pol = %0d", preset_pol);

    if (log_path != "") begin
      log_file = $fopen(log_path, "w");
      if (log_file == 0) $fatal(1, "can't write %s", log_path);
      $fwrite(log_file, "cycle time_ns phase_ps early fine prop integral band\n");
    end
    if (edge_path != "") begin
      edge_file = $fopen(edge_path, "w");
      if (edge_file == 0) $fatal(1, "can't write %s", edge_path);
    end
  end

  // Wake residual once the loop has started
  initial begin
    wait (cycle == 1);
    $display("wake_residual_ps = %.3f", wake_residual_ps);
  end

  // A run that never reaches its last cycle
  initial begin
    wait (ref_period_ps > 0.0);
    #(1000.0 + (cycles + 10) * ref_period_ps);
    fail("the loop never started or stalled");
    $display("assert_failures = %0d", assert_failures);
    $fatal(1, "run did not finish");
  end
endmodule
