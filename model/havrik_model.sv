// Real-number model of the Havrik loop around rtl/havrik_logic.sv
`timescale 1ps/1fs

// Integral code (7.8 fixed point) and proportional code inside the logic
`ifndef HAVRIK_INTEGRAL
`define HAVRIK_INTEGRAL logic_core.integral
`endif
`ifndef HAVRIK_KP
`define HAVRIK_KP logic_core.kp_applied
`endif
`ifndef HAVRIK_STATE
`define HAVRIK_STATE logic_core.state
`endif
// The logic instance whose registers a state load writes
`ifndef HAVRIK_CORE
`define HAVRIK_CORE logic_core
`endif

module havrik_model;
  localparam real REF_PERIOD_PS = 4000.0;
  localparam real LOCK_BOUND_PS = 7.5;
  localparam int  TONE_CYCLES = 2048;
  localparam int  TONE_SETTLE = 256;
  localparam int  MAX_TONES = 16;
  localparam int  AFTER_LOCK = 64;
  localparam int  HOP_CYCLES = 64;
  // The relock sweep's wakes from the ends of the fine array start at the codes nearest each
  // end that a loop in lock can hold, just outside the logic's hop guard band
  localparam int  END_LOW = havrik_pkg::HOP_GUARD;
  localparam int  END_HIGH = havrik_pkg::FINE_UNITS - 1 - havrik_pkg::HOP_GUARD;
  // A jitter-transfer run near an end of the fine array keeps I two units inside those codes,
  // so that the tone and the noise don't carry it into the guard band for a hop
  localparam int  TONE_END_INSIDE = 4;

  // Invariants, for the failure count of each
  localparam int CODES = 0, UNKNOWN = 1, LOCK_CAL = 2, LOCK_PHASE = 3, KP_RULE = 4, HOLD = 5, DRIFT = 6;
  localparam int KINDS = 7;

  // Register addresses
  localparam int CTRL = 0, GEAR_HI = 1, GEAR_LO = 2, SEARCH = 3, LOCK = 4, WAKE = 5;
  localparam int STATUS = 6, COUNT = 7, CAL = 8, SCALE_A = 9, SCALE_B = 10,
                 MEASURED = 11;

  // Run settings
  string params_path = "";
  string mode = "cold";
  int  n_div = 25;
  int  seed = 1;
  real noise_ps = -1.0;
  int  wakes = 100;
  int  gear_high = 1;
  int  lock_cycles = 2000;
  int  relock_cycles = 500;
  real wake_temp_c = 0.0;
  real wake_sag_ppm = 0.0;
  real temp_low_c = -20.0, temp_high_c = 105.0;
  real tone_ps = -1.0;
  string bandwidth_end = "";
  int  tone_bins [0:MAX_TONES-1];
  int  tone_count = 0;
  real tone_gain [0:MAX_TONES-1];
  int  tone_slips [0:MAX_TONES-1];
  int  preset_band = 0, preset_fine = 0, preset_fraction = 0, preset_m = 0, preset_pol = 0;
  real ref_offset_ps = 0.0;
  real step_ps = 0.0;
  real step_c = 0.0, step_mv = 0.0;
  int  step_cycle = 0;
  real ramp_c_per_us = 0.5, ramp_high_c = 105.0, ramp_low_c = -20.0;
  real supply_mv = 0.0, ripple_mhz = 1.0;
  int  supply_cycles = 2000;
  int  cycles = 100;
  int  kp_hi = -1, kp_lo = -1;
  real ki_hi_ps = -1.0, ki_lo_ps = -1.0;
  int  lock_sum = -1, lol_sum = -1, run_limit = -1;
  int  scale_all = -1;

  // Filter state loaded after the falling edge of one cycle, for a step response from a
  // transistor run's own state
  localparam int LOAD_FIELDS = 27;
  string load_names [0:LOAD_FIELDS-1] = '{
    "integral", "dither", "kp_applied", "state", "boost", "boost_count", "slew_shift", "acquire",
    "have_decision", "last_decision", "window_on", "window_count", "window_sum", "run_length",
    "run_fail", "retry_left", "clamp_count", "window_gap", "fine", "prop", "wake_stage", "wake_count",
    "wake_round", "wake_run", "slew_up", "wake_sum", "wake_last"};
  // bits of the logic's register above its boost field (state to held_high), and below its
  // wake_stage field (wake_count to slew_up, the register's last fields)
  localparam int BOOST_FROM_TOP = 49;
  localparam int WAKE_STAGE_FROM_BOTTOM = 10;
  int  load_cycle = -1;
  int  load_values [0:LOAD_FIELDS-1];
  real align_ps = 0.0;

  // Reference
  logic ref_clk = 1'b0;
  real  ref_shift_ps = 0.0;
  real  wake_offset_ps = 0.0;
  real  tone_amplitude_ps = 0.0;
  int   tone_bin = 0;
  int   tone_start = 0;
  int   ref_count = 0;
  realtime ref_rise = 0.0;
  realtime ref_grid = 0.0;
  real  modulation_ps = 0.0;
  // A held reference keeps its level and skips its edges on the grid until let go
  bit   ref_held = 1'b0;

  initial begin : reference
    realtime next;
    #1000.0;
    forever begin
      modulation_ps = tone_amplitude_ps * $sin(2.0 * 3.14159265358979 * tone_bin
                                               * (ref_count - tone_start) / TONE_CYCLES);
      next = 1000.0 + ref_count * REF_PERIOD_PS + ref_shift_ps + modulation_ps;
      if (next < $realtime) $fatal(1, "reference moved backwards at edge %0d", ref_count);
      #(next - $realtime);
      ref_grid = next - modulation_ps;
      ref_rise = $realtime;
      if (!ref_held) ref_clk = 1'b1;
      ref_count++;
      #(0.5 * REF_PERIOD_PS);
      if (!ref_held) ref_clk = 1'b0;
      // Let every falling-edge process move the reference before the next rise is placed
      #1.0;
    end
  end

  // Logic and plant
  logic         rst_n;
  logic         reg_we = 1'b0;
  logic [3:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic [15:0]  reg_rdata;
  logic [4:0]   band;
  logic [126:0] fine;
  logic [2:0]   prop;
  logic         pol;
  logic [3:0]   p;
  logic [1:0]   s;
  logic         run_req;
  logic         lock, lol, cal_fail;
  logic         run, tcr, fb, early;
  real          die_temp_c = 0.0;
  real          supply_offset_mv = 0.0;
  real          die_sag_ppm = 0.0;

  havrik_logic logic_core (
    .ref_clk, .rst_n, .early, .tcr, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .fine, .prop, .pol, .p, .s, .run_req, .lock, .lol, .cal_fail
  );

  wire [3:0] logic_state = `HAVRIK_STATE;

  havrik_plant plant (
    .ref_clk, .run_req, .band, .fine, .prop, .pol, .p, .s, .temperature_c(die_temp_c),
    .supply_mv(supply_offset_mv), .sag_ppm(die_sag_ppm), .run, .tcr, .fb, .early
  );

  // Reference offset at the wake, applied from R1 on
  int wake_cycle = -1;

  always @(posedge run) begin
    ref_shift_ps += wake_offset_ps;
    wake_offset_ps = 0.0;
    wake_cycle = 0;
  end

  always @(posedge ref_clk) if (wake_cycle >= 0) wake_cycle++;

  // First fb and tcr after a wake, from run's rise
  realtime run_rise = -1.0;
  real first_fb_ps = -1.0, first_tcr_ps = -1.0;

  always @(posedge run) begin
    run_rise = $realtime;
    first_fb_ps = -1.0;
    first_tcr_ps = -1.0;
  end
  always @(posedge fb) if (run_rise >= 0.0 && first_fb_ps < 0.0) first_fb_ps = $realtime - run_rise;
  always @(posedge tcr) if (run_rise >= 0.0 && first_tcr_ps < 0.0) first_tcr_ps = $realtime - run_rise;

  // Phase error of each cycle, fb minus the reference rise, taken at the falling edge
  realtime fb_rise = -1.0e15;
  realtime last_fall = -1.0e15;
  real phase_ps = 0.0;
  real output_ps = 0.0;
  real wake_phase_ps = 0.0;
  bit  phase_valid = 1'b0;
  event measured;
  int  trace_file = 0;
  int  window_file = 0;

  always @(posedge fb) fb_rise = $realtime;

  always @(negedge ref_clk) begin
    phase_valid = (fb_rise > last_fall);
    phase_ps = phase_valid ? fb_rise - ref_rise : 0.0;
    output_ps = phase_valid ? fb_rise - ref_grid : 0.0;
    last_fall = $realtime;
    if (step_cycle > 0 && wake_cycle == step_cycle - 1) begin
      ref_shift_ps += step_ps;
      die_temp_c += step_c;
      supply_offset_mv += step_mv;
    end
    if (wake_cycle == 1) wake_phase_ps = phase_valid ? phase_ps : 1.0e6;
    ->measured;
    if (trace_file != 0)
      $fwrite(trace_file, "%0d %.3f %.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", ref_count,
              $realtime / 1000.0, phase_valid ? phase_ps : 99999.0, early,
              $countones(fine), prop, band, run, `HAVRIK_INTEGRAL, lock, lol, cal_fail,
              `HAVRIK_STATE);
  end

  // Reference stopped high (from its next rise) or low (from its next fall), and let go.
  // It comes back on its own grid, so a reference held high returns with a fall.
  task automatic stop_reference(input logic level);
    if (level) @(posedge ref_clk);
    else @(negedge ref_clk);
    ref_held = 1'b1;
  endtask

  task automatic start_reference();
    ref_held = 1'b0;
  endtask

  // Register master
  task automatic write(input int address, input int data);
    @(posedge ref_clk);
    reg_we <= 1'b1;
    reg_addr <= 4'(address);
    reg_wdata <= 16'(data);
    @(negedge ref_clk);
    #1.0;
    reg_we <= 1'b0;
  endtask

  task automatic read(input int address, output int data);
    @(posedge ref_clk);
    reg_addr <= 4'(address);
    @(negedge ref_clk);
    #100.0;
    if ($isunknown(reg_rdata)) fail(UNKNOWN, $sformatf("register %0d reads unknown", address));
    data = int'(reg_rdata);
  endtask

  // Runs started from presets keep skip_search and skip_trim in every later CTRL write
  int skip_flags = 0;

  function automatic int ctrl(int enable, int standby, int skip_search, int skip_trim);
    return n_div | (enable << 5) | (standby << 6) | ((skip_search | skip_flags) << 7)
           | ((skip_trim | skip_flags) << 8);
  endfunction

  // KP in eighths of a fine unit, KI in ps
  function automatic int gear_code(int kp, real ki_ps);
    return ($rtoi(ki_ps * 256.0 + 0.5) << 8) | kp;
  endfunction

  // Checks
  int assert_failures = 0;
  bit checks_on = 1'b0;
  realtime last_ref_edge = -1.0;

  // Failures by invariant
  int failures_by_kind [0:KINDS-1];

  function automatic string kind_name(int kind);
    case (kind)
      CODES: return "codes";
      UNKNOWN: return "unknown";
      LOCK_CAL: return "lock_cal";
      LOCK_PHASE: return "lock_phase";
      KP_RULE: return "kp_rule";
      DRIFT: return "drift";
      default: return "standby";
    endcase
  endfunction

  task automatic fail(input int kind, input string message);
    assert_failures++;
    failures_by_kind[kind]++;
    if (assert_failures <= 20) $display("ASSERT %0.3f ns: %s", $realtime / 1000.0, message);
  endtask

  function automatic bit outputs_unknown();
    // Icarus 13 misreads $isunknown on some wide concatenations, so each port is checked alone
    return $isunknown(band) || $isunknown(fine) || $isunknown(prop) || $isunknown(pol)
           || $isunknown(p) || $isunknown(s) || $isunknown(run_req) || $isunknown(lock)
           || $isunknown(lol) || $isunknown(cal_fail) || $isunknown(reg_rdata);
  endfunction

  always @(ref_clk) last_ref_edge = $realtime;

  always @(band or fine or prop or pol or p or s or run_req)
    if (checks_on && $realtime != last_ref_edge)
      fail(CODES, $sformatf("code changed %.3f ps after a reference edge", $realtime - last_ref_edge));

  always @(ref_clk) if (checks_on) begin
    #1.0;
    if (outputs_unknown()) fail(UNKNOWN, "unknown value on a logic output");
    if (fine !== (127'(1) << $countones(fine)) - 127'(1)) fail(CODES, "fine code is not a thermometer");
    if (lock === 1'b1 && cal_fail === 1'b1) fail(LOCK_CAL, "lock while calibration failed");
  end

  always @(posedge lock) if (checks_on) begin
    @measured;
    if (!phase_valid || phase_ps >= LOCK_BOUND_PS || phase_ps <= -LOCK_BOUND_PS)
      fail(LOCK_PHASE, $sformatf("lock rose with the phase at %.2f ps", phase_ps));
  end

  // KP rule: on any change of KP and at every gear shift (states 5 and 6), I moves by
  // (KP_old - KP_new)/2 on the same edge, give or take one KI step. KP counts eighths of
  // a unit and I has 8 fraction bits. A search restarts I on purpose, so only the wake
  // trim, tracking and standby (states 4 to 7) are held to it.
  int  kp_before = -1;
  int  integral_before = 0;
  int  state_before = 0;
  int  ki_largest = 0;
  int  ki_before = 0;
  int  kp_changes = 0;

  always @(negedge ref_clk) if (checks_on) begin
    int kp_now, integral_now, state_now, expected, moved, slack, ki_now;
    bit shift;
    #2.0;
    // The KI step of either gear, on this edge or the one before, bounds the move
    ki_now = int'(`HAVRIK_CORE.ki_hi_step) > int'(`HAVRIK_CORE.ki_lo_step)
             ? int'(`HAVRIK_CORE.ki_hi_step) : int'(`HAVRIK_CORE.ki_lo_step);
    ki_largest = ki_now > ki_before ? ki_now : ki_before;
    ki_before = ki_now;
    kp_now = int'(`HAVRIK_KP);
    integral_now = int'(`HAVRIK_INTEGRAL);
    state_now = int'(`HAVRIK_STATE);
    shift = (state_now == 5 && state_before == 6) || (state_now == 6 && state_before == 5);
    if (kp_before >= 0 && (kp_now != kp_before || shift) && state_now >= 4 && state_now <= 7
        && state_before >= 4 && state_before <= 7) begin
      kp_changes++;
      expected = (kp_before - kp_now) * 16;
      moved = integral_now - integral_before;
      slack = ki_largest + 2;
      if ((moved - expected > slack || expected - moved > slack)
          && integral_now != 0 && integral_now != 32767)
        fail(KP_RULE, $sformatf("KP %0d -> %0d (state %0d -> %0d) moved I by %0d/256, expected %0d/256",
                       kp_before, kp_now, state_before, state_now, moved, expected));
    end
    kp_before = kp_now;
    integral_before = integral_now;
    state_before = state_now;
  end

  // Sequences
  realtime release_time;
  int data;

  task automatic reset_logic();
    checks_on = 1'b0;
    kp_before = -1;
    skip_flags = 0;
    rst_n = 1'bx;
    @(posedge ref_clk);
    #500.0;
    rst_n = 1'b0;
    #1.0;
    if (outputs_unknown()) fail(UNKNOWN, "unknown value on a logic output 1 ps after reset");
    checks_on = 1'b1;
    @(negedge ref_clk);
    @(posedge ref_clk);
    #500.0;
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  task automatic setup_registers();
    // SCALE stays at reset, where the logic measures its own, unless a run overrides it
    if (scale_all > 0) begin
      write(SCALE_A, scale_all | (scale_all << 8));
      write(SCALE_B, scale_all | (scale_all << 8));
    end
    if (kp_hi >= 0) write(GEAR_HI, gear_code(kp_hi, ki_hi_ps));
    if (kp_lo >= 0) write(GEAR_LO, gear_code(kp_lo, ki_lo_ps));
    // A field that the run does not give keeps the logic's own reset value
    if (lock_sum >= 0 || lol_sum >= 0 || run_limit >= 0) begin
      read(LOCK, data);
      if (lock_sum >= 0) data = (data & ~32'h001f) | lock_sum;
      if (lol_sum >= 0) data = (data & ~32'h03e0) | (lol_sum << 5);
      if (run_limit >= 0) data = (data & ~32'h7c00) | (run_limit << 10);
      write(LOCK, data);
      read(LOCK, data);
      $display("lock_register = %0d %0d %0d", data & 31, (data >> 5) & 31, (data >> 10) & 31);
    end
  endtask

  // Waits for lock, at most limit falling edges; returns the time or -1
  task automatic wait_lock(input int limit, output realtime when);
    when = -1.0;
    for (int k = 0; k < limit; k++) begin
      @(negedge ref_clk);
      #3.0;
      if (lock === 1'b1) begin
        when = $realtime - 3.0;
        return;
      end
    end
  endtask

  // Cold start: reset, enable, lock
  realtime cold_lock_time;

  task automatic cold_start();
    reset_logic();
    setup_registers();
    write(CTRL, ctrl(0, 0, 0, 0));
    write(CTRL, ctrl(1, 0, 0, 0));
    wait_lock(lock_cycles, cold_lock_time);
    if (cold_lock_time < 0.0) begin
      $display("coldstart_ns = -1");
    end else begin
      $display("coldstart_ns = %.1f", (cold_lock_time - release_time) / 1000.0);
    end
  endtask

  // The plant's own step of one fine unit in 2 fs, over the MEASURE_UNITS below the
  // running code, for a check of the logic's measurement
  function automatic real plant_scale();
    int code;
    code = $countones(fine);
    return (plant.code_ps(band, code) - plant.code_ps(band, code - havrik_pkg::MEASURE_UNITS))
           / havrik_pkg::MEASURE_UNITS / 0.002 * plant.period_scale;
  endfunction

  task automatic report_presets();
    read(CAL, data);
    $display("preset_band = %0d", data & 31);
    $display("preset_fine = %0d", (data >> 5) & 127);
    $display("preset_fraction = %0d", (data >> 12) & 15);
    read(MEASURED, data);
    $display("measured_scale = %0d", data & 255);
    $display("plant_scale = %.2f", plant_scale());
    read(WAKE, data);
    $display("wake_m = %0d", data & 15);
    $display("wake_pol = %0d", (data >> 4) & 1);
    read(STATUS, data);
    $display("status = %0d", data);
  endtask

  // Holds lock for a number of cycles and keeps the decision statistics of each
  // 32-cycle window, for the lock detector's limits
  task automatic hold(input int length, inout int longest, inout int largest_sum, inout int lost);
    int run_length, window_run, sum;
    logic previous;
    run_length = 0;
    window_run = 0;
    sum = 0;
    previous = 1'bx;
    for (int k = 0; k < length; k++) begin
      @(negedge ref_clk);
      #3.0;
      if (lock !== 1'b1) lost++;
      run_length = (early === previous && k % 32 != 0) ? run_length + 1 : 1;
      previous = early;
      if (run_length > window_run) window_run = run_length;
      sum += early ? 1 : -1;
      if (k % 32 == 31) begin
        if (window_run > longest) longest = window_run;
        if (sum > largest_sum || -sum > largest_sum) largest_sum = sum < 0 ? -sum : sum;
        if (window_file != 0) $fwrite(window_file, "%0d %0d\n", sum < 0 ? -sum : sum, window_run);
        sum = 0;
        window_run = 0;
      end
    end
  endtask

  // Standby, a held check, and a wake with a reference offset; returns the relock time
  task automatic standby_wake(input int length, input real offset_ps, input real wake_temp,
                              input real wake_sag, output real relock_ns);
    standby_wake_from(length, offset_ps, wake_temp, wake_sag, -1, -1, relock_ns);
  endtask

  // The same, with the logic's band and I placed in standby when place_band >= 0, as if the
  // loop had drifted there before it stood by
  task automatic standby_wake_from(input int length, input real offset_ps, input real wake_temp,
                                   input real wake_sag, input int place_band, input int place_fine,
                                   output real relock_ns);
    int band_held, cal_held, status_held, integral_held, band_now, cal_now, status_now;
    realtime woke, locked;
    write(CTRL, ctrl(1, 1, 0, 0));
    read(CAL, cal_held);
    read(STATUS, status_held);
    band_held = band;
    integral_held = int'(`HAVRIK_INTEGRAL);
    // The plates recover over the long run in lock before a standby, far longer than the
    // sweep holds lock, so their sag is cleared here, where the DCO is stopped.
    die_sag_ppm = 0.0;
    for (int k = 0; k < length; k++) @(negedge ref_clk);
    read(CAL, cal_now);
    read(STATUS, status_now);
    band_now = band;
    if (cal_now != cal_held || band_now != band_held || int'(`HAVRIK_INTEGRAL) != integral_held
        || ((status_now ^ status_held) & 8'h80) != 0)
      fail(HOLD, $sformatf("standby did not hold: CAL %h -> %h, STATUS %h -> %h", cal_held, cal_now,
                     status_held, status_now));
    if (run !== 1'b0) fail(HOLD, "run high in standby");
    if (wake_temp < temp_low_c || wake_temp > temp_high_c)
      $fatal(1, "the relock sweep took the die to %.2f C, outside %.1f..%.1f C", wake_temp, temp_low_c, temp_high_c);
    if (place_band >= 0) begin
      // Placed between two falling edges, where the codes may move
      @(negedge ref_clk);
      #0.001;
      checks_on = 1'b0;
      `HAVRIK_CORE.q.band = 5'(place_band);
      `HAVRIK_CORE.q.integral = 15'(place_fine << 8);
      #1.0;
      checks_on = 1'b1;
    end
    die_temp_c = wake_temp;
    die_sag_ppm = wake_sag;
    wake_offset_ps = offset_ps;
    write(CTRL, ctrl(1, 0, 0, 0));
    woke = $realtime - 1.0;
    if (lock === 1'b1) fail(HOLD, "lock still asserted at the wake");
    wait_lock(relock_cycles, locked);
    relock_ns = locked < 0.0 ? -1.0 : (locked - woke) / 1000.0;
  endtask

  // Temperature step over standby k, spread over -wake_temp_c..+wake_temp_c on a golden-ratio
  // sequence, whose running sum stays within a few steps of zero, so the die does not wander
  // off. A step that would leave temp_low_c..temp_high_c is taken the other way.
  function automatic real wake_step_c(input int k);
    real golden, u, step;
    golden = 0.5 * ($sqrt(5.0) - 1.0);
    u = (k + 1) * golden - $floor((k + 1) * golden);
    step = wake_temp_c * (2.0 * u - 1.0);
    if (die_temp_c + step > temp_high_c || die_temp_c + step < temp_low_c) step = -step;
    return step;
  endfunction

  // Plate sag at wake k, spread evenly over 0..wake_sag_ppm: the sweep's standbys are
  // short, and each wake stands for one after a standby of up to the sag's length
  function automatic real wake_sag(input int k);
    real step, v;
    step = $sqrt(2.0) - 1.0;
    v = (k + 1) * step - $floor((k + 1) * step);
    return wake_sag_ppm * v;
  endfunction

  // Die temperature at which the loop would run on target at the given band and fine code,
  // with no sag, prop at its mean and both pol; outside temp_low_c..temp_high_c it is no answer
  function automatic real on_target_c(input int b, input int code);
    real x;
    x = (plant.code_ps(b, code) + 0.5 * plant.fine_gain * (plant.prop_step_ps[0] + plant.prop_step_ps[1]))
        * plant.period_scale * n_div / REF_PERIOD_PS - 1.0;
    return plant.temp_c + 1.0e6 * x / plant.tempco_ppm_per_c;
  endfunction

  // The band nearest the die's temperature in which the given code runs on target, with
  // room for a step of cooler_c below and warmer_c above inside the temperature range; -1
  // when no band has one
  function automatic int end_band(input int code, input real cooler_c, input real warmer_c);
    real on_c, best_c;
    end_band = -1;
    best_c = 1.0e9;
    for (int b = 0; b < 32; b++) begin
      on_c = on_target_c(b, code);
      if (on_c - cooler_c >= temp_low_c && on_c + warmer_c <= temp_high_c
          && (on_c - die_temp_c) * (on_c - die_temp_c) < best_c) begin
        end_band = b;
        best_c = (on_c - die_temp_c) * (on_c - die_temp_c);
      end
    end
  endfunction

  // One relock row: index, phase target, relock time, frequency step at the wake (DCO faster
  // positive), temperature step, sag, the band and fine code it woke from, and the kind of wake
  real relock_worst_ns = 0.0, relock_sum_ns = 0.0;
  int  relock_failed = 0, relock_count = 0;
  int  held_longest = 0, held_largest_sum = 0, held_lost = 0;

  task automatic relock_wake(input int k, input string kind, input int length, input real residual_ps,
                             input real target_ps, input real start_c, input real step_c, input real sag,
                             input int place_band, input int place_fine);
    real relock_ns, before_c, error_ppm;
    int from_band, from_fine;
    before_c = start_c;
    from_band = place_band >= 0 ? place_band : int'(band);
    from_fine = place_band >= 0 ? place_fine : int'(`HAVRIK_INTEGRAL) >> 8;
    standby_wake_from(length, residual_ps - target_ps, start_c + step_c, sag, place_band, place_fine,
                      relock_ns);
    error_ppm = plant.tempco_ppm_per_c * (die_temp_c - before_c) + die_sag_ppm;
    $display("relock = %0d %.3f %.1f %.1f %.3f %.1f %0d %0d %0s", k, target_ps, relock_ns, error_ppm,
             die_temp_c - before_c, die_sag_ppm, from_band, from_fine, kind);
    relock_count++;
    if (relock_ns < 0.0) begin
      relock_failed++;
    end else begin
      relock_sum_ns += relock_ns;
      if (relock_ns > relock_worst_ns) relock_worst_ns = relock_ns;
      hold(AFTER_LOCK, held_longest, held_largest_sum, held_lost);
    end
  endtask

  // The first wake has no offset and measures the residual that the wake codes leave.
  // Each later wake then moves the reference so that the residual steps evenly over
  // -T_dco/2 .. +T_dco/2, the range a wake can see before the trim, steps the die
  // temperature and draws a fresh sag, so the DCO wakes off the frequency it was locked
  // to by that wake's own step. The worst pairs follow at both ends of the phase range
  // (2 C cooler with the full sag, 2 C warmer with none), then a wake from each end of
  // the fine array, placed where the loop would run on target, with the worse step of the
  // pair toward that end.
  task automatic relock_runs();
    real relock_ns, period, residual_ps, target_ps, first_c, top_c, bottom_c;
    int top_band, bottom_band, k;
    hold(AFTER_LOCK, held_longest, held_largest_sum, held_lost);
    standby_wake(8, 0.0, die_temp_c, die_sag_ppm, relock_ns);
    residual_ps = wake_phase_ps;
    $display("wake_residual_ps = %.3f", residual_ps);
    if (relock_ns >= 0.0) hold(AFTER_LOCK, held_longest, held_largest_sum, held_lost);
    for (k = 0; k < wakes; k++) begin
      period = plant.period_ps;
      target_ps = period * ((k + 0.5) / wakes - 0.5);
      relock_wake(k, "sweep", 4 + k % 29, residual_ps, target_ps, die_temp_c, wake_step_c(k), wake_sag(k), -1, -1);
    end

    // Worst pairs, cooler first unless that leaves the range
    first_c = (die_temp_c - wake_temp_c >= temp_low_c) ? -wake_temp_c : wake_temp_c;
    for (int pair = 0; pair < 2; pair++)
      for (int side = 0; side < 2; side++) begin
        real step_c;
        period = plant.period_ps;
        step_c = side == 0 ? first_c : -first_c;
        relock_wake(k, "pair", 8, residual_ps, (pair == 0 ? 0.45 : -0.45) * period, die_temp_c, step_c,
                    step_c < 0.0 ? wake_sag_ppm : 0.0, -1, -1);
        k++;
      end

    // Ends of the fine array, with the die inside the range before and after the wake's step
    top_band = end_band(END_HIGH, wake_temp_c, 0.0);
    bottom_band = end_band(END_LOW, 0.0, wake_temp_c);
    if (top_band < 0 || bottom_band < 0)
      $fatal(1, "no band runs on target at code %0d or %0d inside %.1f..%.1f C", END_LOW, END_HIGH,
             temp_low_c, temp_high_c);
    top_c = on_target_c(top_band, END_HIGH);
    bottom_c = on_target_c(bottom_band, END_LOW);
    // The die stands at the placed code's temperature before the standby, and the wake
    // steps from there
    relock_wake(k, "end", 8, residual_ps, 0.0, top_c, -wake_temp_c, wake_sag_ppm, top_band, END_HIGH);
    k++;
    relock_wake(k, "end", 8, residual_ps, 0.0, bottom_c, wake_temp_c, 0.0, bottom_band, END_LOW);

    $display("relock_failed = %0d", relock_failed);
    $display("relock_worst_ns = %.1f", relock_failed > 0 ? -1.0 : relock_worst_ns);
    $display("relock_mean_ns = %.1f", relock_count > relock_failed ? relock_sum_ns / (relock_count - relock_failed) : -1.0);
    $display("locked_longest_run = %0d", held_longest);
    $display("locked_largest_sum = %0d", held_largest_sum);
    $display("locked_cycles_lost = %0d", held_lost);
  endtask

  // A loop that calibrated near the middle of the fine array and then drifted to one end,
  // where a fine unit differs from the one the logic measured: a standby with band and I
  // placed there and the die at the temperature where that code runs on target, then a wake
  task automatic place_at_end();
    int code, place_band;
    real relock_ns;
    if (bandwidth_end == "low") code = END_LOW + TONE_END_INSIDE;
    else if (bandwidth_end == "high") code = END_HIGH - TONE_END_INSIDE;
    else $fatal(1, "bandwidth_end must be low or high, not %s", bandwidth_end);
    place_band = end_band(code, 0.0, 0.0);
    if (place_band < 0) $fatal(1, "no band runs on target at code %0d inside %.1f..%.1f C", code, temp_low_c, temp_high_c);
    if (!plant.drift_loaded) $fatal(1, "a jitter transfer at an end of the fine array needs the drift keys");
    standby_wake_from(8, 0.0, on_target_c(place_band, code), 0.0, place_band, code, relock_ns);
    if (relock_ns < 0.0) $fatal(1, "no relock at band %0d, code %0d for the jitter transfer", place_band, code);
  endtask

  // Jitter transfer at each tone: reference modulated, fb measured against the bare grid.
  // A band hop in a tone's window spoils its reading and counts as a slip.
  task automatic tone_runs();
    int hi_code, lo_code, read_scale;
    logic [4:0] tone_band;
    read(GEAR_HI, hi_code);
    read(GEAR_LO, lo_code);
    if (gear_high != 0) write(GEAR_LO, hi_code);
    else write(GEAR_HI, lo_code);
    for (int k = 0; k < TONE_SETTLE; k++) @(negedge ref_clk);
    read(MEASURED, read_scale);
    $display("tone_from = %0d %0d %0d %.2f", band, $countones(fine), read_scale & 255, plant_scale());
    tone_band = band;

    for (int t = 0; t < tone_count; t++) begin
      real in_cos, in_sin, out_cos, out_sin, angle, gain, real_part, imaginary, phase_deg;
      int slips;
      @(posedge ref_clk);
      tone_bin = tone_bins[t];
      tone_start = ref_count;
      tone_amplitude_ps = tone_ps;
      for (int k = 0; k < TONE_SETTLE; k++) @(negedge ref_clk);
      in_cos = 0.0; in_sin = 0.0; out_cos = 0.0; out_sin = 0.0; slips = 0;
      for (int k = 0; k < TONE_CYCLES; k++) begin
        @measured;
        angle = 2.0 * 3.14159265358979 * tone_bin * (ref_count - 1 - tone_start) / TONE_CYCLES;
        if (!phase_valid || band !== tone_band) slips++;
        in_cos += modulation_ps * $cos(angle);
        in_sin += modulation_ps * $sin(angle);
        out_cos += output_ps * $cos(angle);
        out_sin += output_ps * $sin(angle);
      end
      gain = $sqrt(out_cos * out_cos + out_sin * out_sin) / $sqrt(in_cos * in_cos + in_sin * in_sin);
      real_part = (out_cos * in_cos + out_sin * in_sin) / (in_cos * in_cos + in_sin * in_sin);
      imaginary = (out_cos * in_sin - out_sin * in_cos) / (in_cos * in_cos + in_sin * in_sin);
      phase_deg = $atan2(imaginary, real_part) * 180.0 / 3.14159265358979;
      tone_gain[t] = gain;
      tone_slips[t] = slips;
      $display("tone = %.4f %.4f %0d %.3f", tone_bin * 1.0e6 / REF_PERIOD_PS / TONE_CYCLES, gain, slips,
               phase_deg);
    end
    tone_amplitude_ps = 0.0;
  endtask

  // Wake from given codes, as the loop deck does
  task automatic preset_start();
    reset_logic();
    setup_registers();
    skip_flags = 1;
    write(WAKE, preset_m | (preset_pol << 4));
    write(CAL, preset_band | (preset_fine << 5) | (preset_fraction << 12));
    write(CTRL, ctrl(1, 1, 1, 1));
    write(CTRL, ctrl(1, 0, 1, 1));
  endtask

  // The loaded state replaces the logic's own after its update on the falling edge of
  // load_cycle, and the reference moves by align_ps from the next rise on. The checks are
  // off across that edge, because the codes move after it and KP may jump.
  task automatic load_state();
    wait (wake_cycle == load_cycle);
    checks_on = 1'b0;
    @(negedge ref_clk);
    #0.001;
    `HAVRIK_CORE.q.integral = load_values[0];
    `HAVRIK_CORE.dither = load_values[1];
    `HAVRIK_CORE.q.kp_applied = load_values[2];
    // Icarus can't cast to the logic's own enum types, so the two enum fields are written
    // as bits of the packed register at their places in it, and read back
    `HAVRIK_CORE.q[$bits(`HAVRIK_CORE.q) - 1 -: 4] = 4'(load_values[3]);
    `HAVRIK_CORE.q[$bits(`HAVRIK_CORE.q) - BOOST_FROM_TOP - 1 -: 2] = 2'(load_values[4]);
    `HAVRIK_CORE.q[WAKE_STAGE_FROM_BOTTOM +: 2] = 2'(load_values[20]);
    if (int'(`HAVRIK_CORE.q.state) != load_values[3] || int'(`HAVRIK_CORE.q.boost) != load_values[4]
        || int'(`HAVRIK_CORE.q.wake_stage) != load_values[20])
      $fatal(1, "state %0d, boost %0d or wake stage %0d does not load", load_values[3], load_values[4],
             load_values[20]);
    `HAVRIK_CORE.q.boost_count = load_values[5];
    `HAVRIK_CORE.q.slew_shift = load_values[6];
    `HAVRIK_CORE.q.acquire = load_values[7];
    `HAVRIK_CORE.q.have_decision = load_values[8];
    `HAVRIK_CORE.q.last_decision = load_values[9];
    `HAVRIK_CORE.q.window_on = load_values[10];
    `HAVRIK_CORE.q.window_count = load_values[11];
    `HAVRIK_CORE.q.window_sum = load_values[12];
    `HAVRIK_CORE.q.run_length = load_values[13];
    `HAVRIK_CORE.q.run_fail = load_values[14];
    `HAVRIK_CORE.q.retry_left = load_values[15];
    `HAVRIK_CORE.q.clamp_count = load_values[16];
    `HAVRIK_CORE.q.window_tcr = `HAVRIK_CORE.count_now - 6'(load_values[17]);
    `HAVRIK_CORE.fine = (127'(1) << load_values[18]) - 127'(1);
    `HAVRIK_CORE.q.prop = load_values[19];
    `HAVRIK_CORE.q.wake_count = load_values[21];
    `HAVRIK_CORE.q.wake_round = load_values[22];
    `HAVRIK_CORE.q.wake_run = load_values[23];
    `HAVRIK_CORE.q.slew_up = load_values[24];
    `HAVRIK_CORE.wake_sum = load_values[25];
    // wake_last is the registered level plus the prop in use
    `HAVRIK_CORE.last_level = load_values[26] - (load_values[19] << (havrik_pkg::FRACTION_BITS - 3));
    ref_shift_ps += align_ps;
    #3.0;
    kp_before = -1;
    checks_on = 1'b1;
    $display("loaded_cycle = %0d", load_cycle);
  endtask

  // DCO period of each cycle, taken at the reference rise where no code moves
  real rise_period_ps = 0.0;

  always @(posedge ref_clk) rise_period_ps = plant.period_ps;

  // Wake from given codes, then a step of the reference, temperature or supply
  task automatic step_run();
    preset_start();
    wake_offset_ps = ref_offset_ps;
    if (load_cycle >= 0)
      fork
        load_state();
      join_none
    @(posedge run);
    $display("wake_pol = %0d", pol);
    $display("wake_modulus = %0d", 3 * p + s);
    wait (wake_cycle == 1);
    for (int k = 1; k <= cycles; k++) begin
      @measured;
      if (phase_valid) $display("phase = %0d %.4f", wake_cycle, phase_ps);
      else $display("phase = %0d nan", wake_cycle);
      $display("period = %0d %.6f", wake_cycle, rise_period_ps);
      if (k == 1) begin
        $display("first_fb_ps = %.3f", first_fb_ps);
        $display("first_tcr_ps = %.3f", first_tcr_ps);
      end
    end
  endtask

  // Phase error of the cycle just measured. A cycle without an fb edge counts as half a
  // reference period, the most the detector's window can hold.
  function automatic real cycle_error_ps();
    if (!phase_valid) return 0.5 * REF_PERIOD_PS;
    return phase_ps < 0.0 ? -phase_ps : phase_ps;
  endfunction

  // Temperature ramp from the corner's temperature to ramp_high_c, to ramp_low_c and back,
  // then HOP_CYCLES more so that a late hop gets its whole window
  bit  ramp_on = 1'b0;
  int  ramp_cycles, ramp_hops, ramp_since_hop, ramp_unlocked, ramp_band_low, ramp_band_high;
  real ramp_hop_error_ps, ramp_error_ps;
  logic [4:0] ramp_band;

  always @(negedge run) if (ramp_on) fail(DRIFT, $sformatf("run fell during the ramp at %.2f C", die_temp_c));

  task automatic ramp_cycle();
    real error;
    @measured;
    ramp_cycles++;
    if (band !== ramp_band) begin
      ramp_hops++;
      ramp_since_hop = 0;
      ramp_band = band;
      if (band < ramp_band_low) ramp_band_low = band;
      if (band > ramp_band_high) ramp_band_high = band;
    end
    error = cycle_error_ps();
    if (error > ramp_error_ps) ramp_error_ps = error;
    if (ramp_since_hop < HOP_CYCLES) begin
      if (error > ramp_hop_error_ps) ramp_hop_error_ps = error;
      ramp_since_hop++;
    end
    if (lock !== 1'b1) ramp_unlocked++;
  endtask

  task automatic ramp_run();
    real targets [0:2];
    real per_cycle;
    if (ramp_c_per_us <= 0.0) $fatal(1, "the ramp needs a rate above 0");
    targets = '{ramp_high_c, ramp_low_c, plant.temp_c};
    per_cycle = ramp_c_per_us * REF_PERIOD_PS * 1.0e-6;
    ramp_cycles = 0; ramp_hops = 0; ramp_since_hop = HOP_CYCLES; ramp_unlocked = 0;
    ramp_hop_error_ps = 0.0; ramp_error_ps = 0.0;
    ramp_band = band; ramp_band_low = band; ramp_band_high = band;
    @measured;
    ramp_on = 1'b1;

    foreach (targets[leg])
      while (die_temp_c != targets[leg]) begin
        if (die_temp_c < targets[leg])
          die_temp_c = die_temp_c + per_cycle > targets[leg] ? targets[leg] : die_temp_c + per_cycle;
        else
          die_temp_c = die_temp_c - per_cycle < targets[leg] ? targets[leg] : die_temp_c - per_cycle;
        ramp_cycle();
      end
    repeat (HOP_CYCLES) ramp_cycle();

    ramp_on = 1'b0;
    $display("ramp_cycles = %0d", ramp_cycles);
    $display("ramp_hops = %0d", ramp_hops);
    $display("ramp_bands = %0d %0d", ramp_band_low, ramp_band_high);
    $display("ramp_hop_error_ps = %.3f", ramp_hop_error_ps);
    $display("ramp_error_ps = %.3f", ramp_error_ps);
    $display("ramp_unlocked_cycles = %0d", ramp_unlocked);
  endtask

  // Largest phase error over a number of cycles
  task automatic follow(input int length, inout real largest);
    for (int k = 0; k < length; k++) begin
      @measured;
      if (cycle_error_ps() > largest) largest = cycle_error_ps();
    end
  endtask

  // Supply step of supply_mv and back, each followed for supply_cycles
  task automatic supply_step_run();
    real largest;
    largest = 0.0;
    @measured;
    supply_offset_mv = supply_mv;
    follow(supply_cycles, largest);
    supply_offset_mv = 0.0;
    follow(supply_cycles, largest);
    report_supply(largest);
  endtask

  // Sinusoidal supply ripple of amplitude supply_mv at ripple_mhz, moved at every falling edge
  task automatic ripple_run();
    real largest;
    realtime start;
    largest = 0.0;
    @measured;
    start = $realtime;
    for (int k = 0; k < supply_cycles; k++) begin
      supply_offset_mv = supply_mv * $sin(2.0 * 3.14159265358979 * ripple_mhz * 1.0e-6 * ($realtime - start));
      follow(1, largest);
    end
    supply_offset_mv = 0.0;
    report_supply(largest);
  endtask

  task automatic report_supply(input real largest);
    $display("supply_error_ps = %.3f", largest);
    $display("supply_held = %0d", cold_lock_time >= 0.0 && largest < LOCK_BOUND_PS);
  endtask

  bit mode_done = 1'b0;

  // Settings
  initial begin
    string key;
    for (int kind = 0; kind < KINDS; kind++) failures_by_kind[kind] = 0;
    void'($value$plusargs("params=%s", params_path));
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("n=%d", n_div));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise_ps=%f", noise_ps));
    void'($value$plusargs("wakes=%d", wakes));
    void'($value$plusargs("gear_high=%d", gear_high));
    void'($value$plusargs("lock_cycles=%d", lock_cycles));
    void'($value$plusargs("relock_cycles=%d", relock_cycles));
    void'($value$plusargs("wake_temp_c=%f", wake_temp_c));
    void'($value$plusargs("wake_sag_ppm=%f", wake_sag_ppm));
    void'($value$plusargs("temp_low_c=%f", temp_low_c));
    void'($value$plusargs("temp_high_c=%f", temp_high_c));
    void'($value$plusargs("tone_ps=%f", tone_ps));
    void'($value$plusargs("bandwidth_end=%s", bandwidth_end));
    void'($value$plusargs("band=%d", preset_band));
    void'($value$plusargs("fine=%d", preset_fine));
    void'($value$plusargs("fraction=%d", preset_fraction));
    void'($value$plusargs("m=%d", preset_m));
    void'($value$plusargs("pol=%d", preset_pol));
    void'($value$plusargs("ref_offset_ps=%f", ref_offset_ps));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("step_cycle=%d", step_cycle));
    void'($value$plusargs("step_c=%f", step_c));
    void'($value$plusargs("step_mv=%f", step_mv));
    void'($value$plusargs("ramp_c_per_us=%f", ramp_c_per_us));
    void'($value$plusargs("ramp_high_c=%f", ramp_high_c));
    void'($value$plusargs("ramp_low_c=%f", ramp_low_c));
    void'($value$plusargs("supply_mv=%f", supply_mv));
    void'($value$plusargs("ripple_mhz=%f", ripple_mhz));
    void'($value$plusargs("supply_cycles=%d", supply_cycles));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("kp_hi=%d", kp_hi));
    void'($value$plusargs("ki_hi_ps=%f", ki_hi_ps));
    void'($value$plusargs("kp_lo=%d", kp_lo));
    void'($value$plusargs("ki_lo_ps=%f", ki_lo_ps));
    void'($value$plusargs("lock_sum=%d", lock_sum));
    void'($value$plusargs("lol_sum=%d", lol_sum));
    void'($value$plusargs("run_limit=%d", run_limit));
    void'($value$plusargs("scale=%d", scale_all));
    void'($value$plusargs("load_cycle=%d", load_cycle));
    void'($value$plusargs("align_ps=%f", align_ps));
    for (int field = 0; field < LOAD_FIELDS; field++) begin
      int value;
      if (load_cycle >= 0 && !$value$plusargs($sformatf("load_%0s=%%d", load_names[field]), value))
        $fatal(1, "a state load needs +load_%0s", load_names[field]);
      load_values[field] = value;
    end
    for (int t = 0; t < MAX_TONES; t++) begin
      int bin;
      if ($value$plusargs($sformatf("tone%0d=%%d", t), bin)) begin
        tone_bins[t] = bin;
        tone_count = t + 1;
      end
    end

    if ($value$plusargs("trace=%s", key)) begin
      trace_file = $fopen(key, "w");
      if (trace_file == 0) $fatal(1, "can't write %s", key);
      $fwrite(trace_file, "edge time_ns phase_ps early fine prop band run integral lock lol cal_fail state\n");
    end
    if ($value$plusargs("windows=%s", key)) begin
      window_file = $fopen(key, "w");
      if (window_file == 0) $fatal(1, "can't write %s", key);
    end
    if (params_path == "") $fatal(1, "no characterisation file (+params=FILE)");
    if (load_cycle >= 0 && mode != "step") $fatal(1, "a state load needs mode step");
    if (scale_all > 255) $fatal(1, "scale must fit 8 bits");
    if (mode == "bandwidth" && !(tone_ps > 0.0)) $fatal(1, "a jitter transfer needs +tone_ps above 0");
    if (n_div < 20 || n_div > 26) $fatal(1, "n must be 20..26");
    if (lock_sum > 31 || lol_sum > 31 || run_limit > 31) $fatal(1, "lock_sum, lol_sum and run_limit must fit 5 bits");
    if (kp_hi > 255 || kp_lo > 255) $fatal(1, "KP must fit 8 bits");
    if ((kp_hi >= 0) != (ki_hi_ps >= 0.0) || (kp_lo >= 0) != (ki_lo_ps >= 0.0))
      $fatal(1, "a gear needs both KP and KI");
    plant.seed = seed;
    plant.load(params_path);
    // A run without +noise_ps draws the characterisation's own timing noise at the detector
    if (noise_ps < 0.0) noise_ps = plant.detector_noise_ps;
    if (!(noise_ps >= 0.0)) $fatal(1, "timing noise at the detector %f ps is not a noise", noise_ps);
    plant.noise_ps = noise_ps;
    die_temp_c = plant.temp_c;
    $display("n = %0d", n_div);
    $display("seed = %0d", seed);
    $display("noise_ps = %.3f", noise_ps);

    if (mode == "cold") begin
      cold_start();
      if (cold_lock_time >= 0.0) begin
        int longest, largest_sum, lost;
        longest = 0; largest_sum = 0; lost = 0;
        hold(AFTER_LOCK, longest, largest_sum, lost);
        $display("locked_cycles_lost = %0d", lost);
        report_presets();
      end
    end else if (mode == "relock" && wake_temp_c != 0.0 && !plant.drift_loaded) begin
      $fatal(1, "a relock sweep with a temperature change needs the drift keys in %s", params_path);
    end else if (mode == "relock") begin
      cold_start();
      if (cold_lock_time >= 0.0) relock_runs();
    end else if (mode == "bandwidth") begin
      cold_start();
      if (cold_lock_time >= 0.0 && bandwidth_end != "") place_at_end();
      if (cold_lock_time >= 0.0) tone_runs();
    end else if ((mode == "ramp" || mode == "supply_step" || mode == "ripple") && !plant.drift_loaded) begin
      $fatal(1, "the %s run needs the drift keys in %s", mode, params_path);
    end else if (mode == "ramp") begin
      cold_start();
      ramp_run();
    end else if (mode == "supply_step") begin
      cold_start();
      supply_step_run();
    end else if (mode == "ripple") begin
      cold_start();
      ripple_run();
    end else if (mode == "step") begin
      step_run();
    end else if (mode == "bench") begin
      // A testbench above drives the tasks and finishes the run
      mode_done = 1'b1;
      wait (0);
    end else begin
      $fatal(1, "unknown mode %s", mode);
    end
    $display("kp_changes_checked = %0d", kp_changes);
    for (int kind = 0; kind < KINDS; kind++)
      $display("assert_%0s = %0d", kind_name(kind), failures_by_kind[kind]);
    $display("assert_failures = %0d", assert_failures);
    $finish;
  end
endmodule
