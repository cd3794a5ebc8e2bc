// Closed-loop testbench of the logic around the real-number model
`timescale 1ps/1fs

module havrik_logic_bench;
  localparam int CTRL = 0, GEAR_LO = 2, SEARCH = 3, STATUS = 6, COUNT = 7;
  localparam int RESET = 0, BAND = 2, FINE = 3, TRACK_LO = 6, STANDBY = 7;
  localparam real REF_PERIOD_PS = 4000.0;
  localparam int LOCK_LIMIT = 2000;
  localparam int HELD = 64;
  localparam int MEASURED = 11;
  localparam real BANDWIDTH_LIMIT_MHZ = 25.0;
  // 5 ppm of period a cycle takes I across the fine array in about 60 us
  localparam real HOP_DRIFT = 5.0e-6;
  localparam int  HOP_DRIFT_CYCLES = 20000;
  localparam real RELOCK_LIMIT_NS = 250.0;

  havrik_model model ();

  string group = "all";
  real fine_gain = 1.0;
  int cases = 0;
  int failures = 0;
  int failures_before = 0;

  // Case bookkeeping
  task automatic begin_case();
    failures_before = model.assert_failures;
  endtask

  task automatic verdict(input string name, input bit passed, input string detail);
    bit clean;
    clean = (model.assert_failures == failures_before);
    cases++;
    if (!(passed && clean)) failures++;
    $display("case = %s %s %s%s", name, (passed && clean) ? "pass" : "fail", detail,
             clean ? "" : " (assertions fired)");
  endtask

  // Target period, and the scale that puts band/fine exactly on it
  function automatic real target_ps(int n);
    return REF_PERIOD_PS / n;
  endfunction

  function automatic real nominal_ps(int band, int fine);
    return model.plant.fast_ps[band] + (model.plant.slow_ps[band] - model.plant.fast_ps[band]) * fine / 127.0;
  endfunction

  // Cold start with the DCO scaled; returns the lock time in ns or -1
  task automatic start(input int n, input real scale, output real lock_ns);
    model.n_div = n;
    model.plant.period_scale = scale;
    model.plant.fine_gain = fine_gain;
    model.lock_cycles = LOCK_LIMIT;
    model.cold_start();
    lock_ns = model.cold_lock_time < 0.0 ? -1.0 : (model.cold_lock_time - model.release_time) / 1000.0;
  endtask

  // Locked cycles after lock: phase valid, within bound, lock held
  task automatic held_lock(input int length, input real bound_ps, output bit held, output real worst_ps);
    held = 1'b1;
    worst_ps = 0.0;
    for (int k = 0; k < length; k++) begin
      @(model.measured);
      #3.0;
      if (!model.phase_valid || model.lock !== 1'b1) held = 1'b0;
      if (model.phase_valid && (model.phase_ps > worst_ps || -model.phase_ps > worst_ps))
        worst_ps = model.phase_ps < 0.0 ? -model.phase_ps : model.phase_ps;
    end
    if (worst_ps > bound_ps) held = 1'b0;
  endtask

  task automatic wait_state(input int state, input int limit, output bit reached);
    reached = 1'b0;
    for (int k = 0; k < limit && !reached; k++) begin
      @(negedge model.ref_clk);
      #3.0;
      reached = (int'(model.logic_state) == state);
    end
  endtask

  // Cases

  task automatic cold_every_n();
    real lock_ns, worst;
    bit held;
    for (int n = 20; n <= 26; n++) begin
      begin_case();
      start(n, 1.0, lock_ns);
      held = 1'b0;
      if (lock_ns >= 0.0) held_lock(HELD, 30.0, held, worst);
      verdict($sformatf("cold_n%0d", n), lock_ns >= 0.0 && held && model.cal_fail === 1'b0,
              $sformatf("lock %.1f ns", lock_ns));
    end
  endtask

  // The DCO 2 % out of range: too fast at its slowest for N = 20, too slow at its fastest for N = 26
  task automatic range_ends();
    real lock_ns, scale;
    bit failed, locked;
    for (int side = 0; side < 2; side++) begin
      int n;
      n = side == 0 ? 20 : 26;
      scale = side == 0 ? target_ps(20) / 1.02 / nominal_ps(31, 127) : target_ps(26) * 1.02 / nominal_ps(0, 0);
      begin_case();
      start(n, scale, lock_ns);
      failed = (model.cal_fail === 1'b1);
      locked = (lock_ns >= 0.0);
      for (int k = 0; k < 200; k++) begin
        @(negedge model.ref_clk);
        #3.0;
        if (model.lock === 1'b1) locked = 1'b1;
      end
      failed = failed && (model.cal_fail === 1'b1);
      verdict(side == 0 ? "cal_fail_fast_end" : "cal_fail_slow_end", failed && !locked,
              $sformatf("cal_fail %0d lock %0d band %0d", model.cal_fail, locked, model.band));
    end
  endtask

  // Whole DCO off by -8 % to +8 %: the search must still land on the right codes
  task automatic trial_errors(input int first_n, input int last_n);
    real lock_ns, worst;
    bit held;
    for (int n = first_n; n <= last_n; n++)
      for (int error = -8; error <= 8; error += 2) begin
        begin_case();
        start(n, 1.0 + error / 100.0, lock_ns);
        held = 1'b0;
        if (lock_ns >= 0.0) held_lock(HELD, 30.0, held, worst);
        verdict($sformatf("trial_n%0d_%0dpct", n, error), lock_ns >= 0.0 && held,
                $sformatf("lock %.1f ns band %0d", lock_ns, model.band));
      end
  endtask

  // DCO exactly on target at the first band trial: the window must count W
  task automatic count_on_target();
    int count, window;
    bit reached;
    begin_case();
    model.n_div = 25;
    model.plant.period_scale = target_ps(25) / nominal_ps(16, 64);
    model.reset_logic();
    model.setup_registers();
    model.read(SEARCH, window);
    model.write(CTRL, model.ctrl(0, 0, 0, 0));
    model.write(CTRL, model.ctrl(1, 0, 0, 0));
    wait_state(BAND, 50, reached);
    while (reached && model.band == 5'd16 && int'(model.logic_state) == BAND) @(negedge model.ref_clk);
    model.read(COUNT, count);
    verdict("count_on_target", reached && count == (window & 31),
            $sformatf("count %0d window %0d", count, window & 31));
  endtask

  // A small frequency step in lock: loss of lock may follow, a new search must not
  task automatic frequency_step();
    real lock_ns, worst;
    int band_before;
    bit searched, held;
    begin_case();
    start(25, 1.0, lock_ns);
    band_before = model.band;
    searched = 1'b0;
    if (lock_ns >= 0.0) begin
      model.plant.period_scale = 1.002;
      for (int k = 0; k < 400; k++) begin
        @(negedge model.ref_clk);
        #3.0;
        if (model.logic_state >= 4'd1 && model.logic_state <= 4'd3) searched = 1'b1;
      end
      held_lock(HELD, 30.0, held, worst);
    end
    verdict("frequency_step", lock_ns >= 0.0 && !searched && held && model.band == band_before,
            $sformatf("band %0d -> %0d searched %0d", band_before, model.band, searched));
  endtask

  // GEAR_LO written while locked: no loss of lock
  task automatic gear_write();
    real lock_ns, worst;
    int gear;
    bit held;
    begin_case();
    start(25, 1.0, lock_ns);
    held = 1'b0;
    if (lock_ns >= 0.0) begin
      wait_state(TRACK_LO, 10, held);
      model.read(GEAR_LO, gear);
      model.write(GEAR_LO, (gear & 16'hff00) | ((gear & 8'hff) < 8 ? 16 : (gear & 8'hff) / 2));
      held_lock(200, 30.0, held, worst);
    end
    verdict("gear_lo_write", lock_ns >= 0.0 && held && model.lol === 1'b0, $sformatf("worst %.1f ps", worst));
  endtask

  task automatic standby_wake();
    real lock_ns, relock_ns, worst;
    bit held;
    begin_case();
    start(25, 1.0, lock_ns);
    relock_ns = -1.0;
    held = 1'b0;
    if (lock_ns >= 0.0) begin
      model.standby_wake(20, 0.0, model.die_temp_c, model.die_sag_ppm, relock_ns);
      if (relock_ns >= 0.0) held_lock(HELD, 30.0, held, worst);
    end
    verdict("standby_wake", relock_ns >= 0.0 && held, $sformatf("relock %.1f ns", relock_ns));
  endtask

  // CTRL written with a new N in each state: the logic must restart and lock at it
  task automatic writes_at_states();
    real lock_ns, worst;
    bit reached, held;
    for (int state = RESET; state <= STANDBY; state++) begin
      begin_case();
      model.n_div = 25;
      model.plant.period_scale = 1.0;
      model.reset_logic();
      model.setup_registers();
      model.write(CTRL, model.ctrl(0, 0, 0, 0));
      wait_state(RESET, 4, reached);
      if (state != RESET) begin
        model.write(CTRL, model.ctrl(1, 0, 0, 0));
        if (state == STANDBY) begin
          wait_state(TRACK_LO, LOCK_LIMIT, reached);
          if (reached) model.write(CTRL, model.ctrl(1, 1, 0, 0));
        end
        wait_state(state, LOCK_LIMIT, reached);
      end
      model.n_div = 22;
      model.write(CTRL, model.ctrl(1, 0, 0, 0));
      model.wait_lock(LOCK_LIMIT, model.cold_lock_time);
      held = 1'b0;
      if (model.cold_lock_time >= 0.0) held_lock(HELD, 30.0, held, worst);
      verdict($sformatf("write_in_state_%0d", state), reached && held,
              $sformatf("reached %0d locked %0d", reached, model.cold_lock_time >= 0.0));
    end
  endtask

  // -3 dB point of the jitter transfer in MHz from the model's tones, or -1
  function automatic real corner_mhz();
    real level, f0, f1;
    level = 1.0 / $sqrt(2.0);
    if (model.tone_count < 2 || model.tone_gain[0] < level) return -1.0;
    for (int k = 1; k < model.tone_count; k++) begin
      if (model.tone_slips[k] != 0 || model.tone_slips[k - 1] != 0) return -1.0;
      if (model.tone_gain[k] < level) begin
        f0 = model.tone_bins[k - 1] * 1.0e6 / REF_PERIOD_PS / model.TONE_CYCLES;
        f1 = model.tone_bins[k] * 1.0e6 / REF_PERIOD_PS / model.TONE_CYCLES;
        return $exp($ln(f0) + (model.tone_gain[k - 1] - level) / (model.tone_gain[k - 1] - model.tone_gain[k])
                    * ($ln(f1) - $ln(f0)));
      end
    end
    return -1.0;
  endfunction

  // The DCO drifts slowly in lock until I reaches a clamp: the band must hop with the DCO
  // running and the loop lock again in the new band
  task automatic hop_cases();
    real lock_ns, worst;
    int band_before, hops;
    bit held, stopped;
    for (int side = 0; side < 2; side++) begin
      begin_case();
      start(25, 1.0, lock_ns);
      band_before = model.band;
      hops = 0;
      stopped = 1'b0;
      held = 1'b0;
      if (lock_ns >= 0.0) begin
        for (int k = 0; k < HOP_DRIFT_CYCLES && hops == 0; k++) begin
          @(negedge model.ref_clk);
          model.plant.period_scale *= side == 0 ? 1.0 + HOP_DRIFT : 1.0 - HOP_DRIFT;
          #3.0;
          if (model.run !== 1'b1) stopped = 1'b1;
          if (model.band != band_before) hops++;
        end
        model.wait_lock(LOCK_LIMIT, model.cold_lock_time);
        if (model.cold_lock_time >= 0.0) held_lock(HELD, 30.0, held, worst);
      end
      verdict(side == 0 ? "hop_down" : "hop_up",
              hops == 1 && !stopped && held && model.band == (side == 0 ? band_before - 1 : band_before + 1),
              $sformatf("band %0d -> %0d run stopped %0d", band_before, model.band, stopped));
    end
  endtask

  // Fine array and prop loads at half and twice their size: the logic must measure the
  // step, lock, and keep each gear's bandwidth under the limit
  task automatic gain_cases();
    real lock_ns, bandwidth, measured, actual;
    int data;
    for (int side = 0; side < 2; side++)
      for (int high = 1; high >= 0; high--) begin
        begin_case();
        fine_gain = side == 0 ? 0.5 : 2.0;
        start(25, 1.0, lock_ns);
        bandwidth = -1.0;
        measured = 0.0;
        actual = 1.0;
        if (lock_ns >= 0.0) begin
          model.read(MEASURED, data);
          measured = data & 255;
          actual = model.plant_scale();
          model.gear_high = high;
          model.tone_runs();
          bandwidth = corner_mhz();
        end
        verdict($sformatf("fine_step_%0s_%0s", side == 0 ? "half" : "twice", high ? "high" : "low"),
                lock_ns >= 0.0 && bandwidth > 0.0 && bandwidth < BANDWIDTH_LIMIT_MHZ
                && measured > 0.9 * actual && measured < 1.1 * actual,
                $sformatf("lock %.1f ns scale %0.0f of %.1f bandwidth %.2f MHz", lock_ns, measured, actual, bandwidth));
        fine_gain = 1.0;
      end
  endtask

  // Reference stop and return
  // tcr edges counted from the reference's last falling edge, the edge the logic uses
  int tcr_since_fall = 0;
  int lock_fell_edge = -1;
  int lol_rose_edge = -1;
  int run_falls = 0;
  realtime lol_fell_time = -1.0;

  always @(negedge model.ref_clk) tcr_since_fall = 0;
  always @(posedge model.tcr) tcr_since_fall++;
  always @(negedge model.lock) lock_fell_edge = tcr_since_fall;
  always @(posedge model.lol) lol_rose_edge = tcr_since_fall;
  always @(negedge model.lol) lol_fell_time = $realtime;
  always @(negedge model.run) run_falls++;

  // The detector counts its quiet edges after two synchroniser flops and the flop that
  // holds the value seen before
  function automatic int lost_edges();
    return model.logic_core.QUIET_EDGES + 3;
  endfunction

  // Reference held for held_cycles in lock; lock must fall and lol rise on the detector's
  // tcr edge, and the DCO must keep running. STATUS is read straight off the port, since
  // the register master has no clock.
  task automatic stop_in_lock(input logic level, input int held_cycles, output bit flagged);
    real period;
    bit running;
    logic [15:0] status;
    lock_fell_edge = -1;
    lol_rose_edge = -1;
    run_falls = 0;
    model.stop_reference(level);
    #1.0;
    period = model.plant.period_ps;
    #(held_cycles * REF_PERIOD_PS);
    model.reg_addr = 4'(STATUS);
    #1.0;
    status = model.reg_rdata;
    running = model.run === 1'b1 && run_falls == 0 && model.plant.period_ps == period
              && tcr_since_fall >= held_cycles - 2;
    flagged = running && lock_fell_edge == lost_edges() && lol_rose_edge == lost_edges()
              && model.lock === 1'b0 && model.lol === 1'b1 && status[13] === 1'b1 && status[5:4] === 2'b10;
  endtask

  task automatic reference_stops();
    real lock_ns, worst;
    bit held, flagged;
    for (int level = 1; level >= 0; level--) begin
      begin_case();
      start(25, 1.0, lock_ns);
      held = 1'b0;
      flagged = 1'b0;
      if (lock_ns >= 0.0) held_lock(HELD, 30.0, held, worst);
      if (held) begin
        stop_in_lock(level, 100, flagged);
        model.start_reference();
      end
      verdict(level ? "ref_stop_high" : "ref_stop_low", held && flagged,
              $sformatf("lock fell at tcr edge %0d, lol rose at %0d, limit %0d, tcr edges %0d",
                        lock_fell_edge, lol_rose_edge, lost_edges(), tcr_since_fall));
    end
  endtask

  // Reference held high for 1 us in lock and let go: one restart, lock back within the
  // relock limit of the first reference edge, lol set until then
  task automatic reference_return();
    real lock_ns, relock_ns, worst;
    realtime first_edge, locked;
    bit held, flagged, lol_kept;
    int status;
    begin_case();
    start(25, 1.0, lock_ns);
    held = 1'b0;
    flagged = 1'b0;
    relock_ns = -1.0;
    lol_kept = 1'b0;
    if (lock_ns >= 0.0) held_lock(HELD, 30.0, held, worst);
    if (held) begin
      stop_in_lock(1'b1, 250, flagged);
      run_falls = 0;
      lol_fell_time = -1.0;
      model.start_reference();
      @(model.ref_clk);
      first_edge = $realtime;
      model.wait_lock(LOCK_LIMIT, locked);
      if (locked >= 0.0) begin
        relock_ns = (locked - first_edge) / 1000.0;
        lol_kept = lol_fell_time >= locked && model.lol === 1'b0;
        held_lock(HELD, 30.0, held, worst);
        model.read(STATUS, status);
        held = held && (status & 16'h2030) == 16'h0010;
      end
    end
    verdict("ref_return", held && flagged && lol_kept && run_falls == 1 && relock_ns >= 0.0
            && relock_ns <= RELOCK_LIMIT_NS,
            $sformatf("relock %.1f ns after the first edge, restarts %0d, lol kept %0d", relock_ns, run_falls,
                      lol_kept));
  endtask

  initial begin
    void'($value$plusargs("group=%s", group));
    wait (model.mode_done);
    if (group == "all" || group == "cold") cold_every_n();
    if (group == "all" || group == "misc") begin
      range_ends();
      count_on_target();
      frequency_step();
      gear_write();
      standby_wake();
      writes_at_states();
    end
    if (group == "all" || group == "reference") begin
      reference_stops();
      reference_return();
    end
    if (group == "all" || group == "gain") gain_cases();
    if (group == "all" || group == "hop") hop_cases();
    if (group == "all" || group == "trial_low") trial_errors(20, 22);
    if (group == "all" || group == "trial_high") trial_errors(23, 26);
    if (cases == 0) $fatal(1, "no cases in group %s", group);
    $display("cases = %0d", cases);
    $display("case_failures = %0d", failures);
    $display("assert_failures = %0d", model.assert_failures);
    $finish;
  end
endmodule
