// Switching activity of the logic in lock, for the flow's power figure
`timescale 1ps/1fs

module havrik_logic_activity;
  localparam int SETTLE = 64;
  localparam int LOCK_LIMIT = 2000;

  havrik_model model ();

  int cycles = 2048;

  // Every register of the logic, and its inputs less the clocks
  `define CORE model.logic_core
  `define REGISTERS { \
    `CORE.q, `CORE.fine, `CORE.dither, `CORE.wake_sum, `CORE.last_level, \
    `CORE.n_div, `CORE.enable, `CORE.standby, `CORE.skip_search, `CORE.skip_trim, \
    `CORE.kp_hi, `CORE.ki_hi, `CORE.kp_lo, `CORE.ki_lo, `CORE.window_w, `CORE.lock_sum, \
    `CORE.lol_sum, `CORE.run_limit, `CORE.wake_m, `CORE.wake_pol, `CORE.cal_band, \
    `CORE.cal_fine, `CORE.cal_fraction, `CORE.scale[0], `CORE.scale[1], `CORE.scale[2], \
    `CORE.scale[3], `CORE.restart, \
    `CORE.kp_hi_code, `CORE.kp_lo_code, `CORE.ki_hi_step, `CORE.ki_lo_step, `CORE.slew, \
    `CORE.job, `CORE.divide_busy, `CORE.divide_count, `CORE.remainder, `CORE.dividend, \
    `CORE.divisor, `CORE.quotient, `CORE.overflow, `CORE.scale_request, `CORE.scale_measured, \
    `CORE.gains_product, `CORE.gains_ki_hi, `CORE.gains_ki_lo, `CORE.legs_terms, `CORE.n_squared, \
    `CORE.walks, \
    `CORE.tcr_count, `CORE.tcr_gray, `CORE.gray_meta, `CORE.gray_sync, `CORE.count_before, \
    `CORE.ref_toggle, `CORE.watch, `CORE.lost_meta, `CORE.lost_sync, `CORE.lost_seen, \
    `CORE.restart_count, `CORE.toggle_sync, `CORE.quiet_count, `CORE.ref_lost}

  localparam int REGISTER_BITS = $bits(`REGISTERS);
  wire [REGISTER_BITS-1:0] registers = `REGISTERS;
  wire [22:0] inputs = {model.early, model.rst_n, model.reg_we, model.reg_addr, model.reg_wdata};

  // $countones of an XOR of these wide vectors miscounts in Icarus, so we count bit by bit
  function automatic int changed_bits(input logic [REGISTER_BITS-1:0] current, input logic [REGISTER_BITS-1:0] previous,
                                      input int width);
    int count = 0;
    for (int k = 0; k < width; k++)
      if (current[k] !== previous[k]) count++;
    return count;
  endfunction

  initial begin
    logic [REGISTER_BITS-1:0] registers_before;
    logic [22:0] inputs_before;
    longint register_toggles, input_toggles;
    int locked;

    void'($value$plusargs("cycles=%d", cycles));
    wait (model.mode_done);
    model.lock_cycles = LOCK_LIMIT;
    model.cold_start();
    if (model.cold_lock_time < 0.0) $fatal(1, "no lock within %0d cycles", LOCK_LIMIT);
    repeat (SETTLE) @(negedge model.ref_clk);

    // Sampled once a cycle, 1 ns after the falling edge
    #1000.0;
    registers_before = registers;
    inputs_before = inputs;
    register_toggles = 0;
    input_toggles = 0;
    locked = 0;
    for (int k = 0; k < cycles; k++) begin
      @(negedge model.ref_clk);
      #1000.0;
      register_toggles += changed_bits(registers, registers_before, REGISTER_BITS);
      input_toggles += changed_bits(REGISTER_BITS'(inputs), REGISTER_BITS'(inputs_before), $bits(inputs));
      registers_before = registers;
      inputs_before = inputs;
      if (model.lock === 1'b1) locked++;
    end

    $display("n = %0d", model.n_div);
    $display("cycles = %0d", cycles);
    $display("locked_cycles = %0d", locked);
    $display("register_bits = %0d", REGISTER_BITS);
    $display("register_toggles = %0d", register_toggles);
    $display("input_bits = %0d", $bits(inputs));
    $display("input_toggles = %0d", input_toggles);
    $display("assert_failures = %0d", model.assert_failures);
    $finish;
  end
endmodule
