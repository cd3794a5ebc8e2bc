// Next state of havrik_logic against its reference copy, from the same random registers

`timescale 1ps/1fs

module havrik_next_tb;
    import havrik_pkg::*;

    localparam int EDGES = 4000;
    localparam int SEED  = 20261223;

    logic         ref_clk = 1'b1;
    logic         rst_n = 1'b0;
    logic         early = 1'b0;
    logic         tcr = 1'b0;
    logic         reg_we = 1'b0;
    logic [3:0]   reg_addr = '0;
    logic [15:0]  reg_wdata = '0;

    logic [15:0]  reg_rdata, reference_reg_rdata;
    logic [4:0]   band, reference_band;
    logic [126:0] fine, reference_fine;
    logic [2:0]   prop, reference_prop;
    logic         pol, reference_pol;
    logic [3:0]   p, reference_p;
    logic [1:0]   s, reference_s;
    logic         run_req, reference_run_req;
    logic         lock, reference_lock;
    logic         lol, reference_lol;
    logic         cal_fail, reference_cal_fail;

    havrik_logic dut (.*);

    havrik_logic_reference reference (
        .reg_rdata(reference_reg_rdata), .band(reference_band), .fine(reference_fine),
        .prop(reference_prop), .pol(reference_pol), .p(reference_p), .s(reference_s),
        .run_req(reference_run_req), .lock(reference_lock), .lol(reference_lol),
        .cal_fail(reference_cal_fail), .*);

    int seed = SEED;
    int checks = 0;
    int mismatches = 0;
    int decided = 0;
    int visits [16];

    function automatic logic [31:0] draw();
        return $random(seed);
    endfunction

    // true once in n draws
    function automatic logic chance(input int n);
        return draw() % n == 0;
    endfunction

    task automatic compare(input string name, input logic [255:0] got, input logic [255:0] expected);
        checks++;
        if (got !== expected) begin
            mismatches++;
            if (mismatches <= 20)
                $display("MISMATCH at %0t ps, early = %b: %s is %h, reference %h", $time, early, name, got, expected);
        end
    endtask

    // The same value into a register of both
    `define BOTH(path, value) begin dut.path = value; reference.path = dut.path; end

    // Random sequencer state, with the values that open the rarer branches drawn often
    function automatic sequencer_t random_state(input logic [4:0] window);
        logic [255:0] wide;
        sequencer_t   next;
        logic [5:0]   timers [6];
        for (int k = 0; k < 8; k++)
            wide[32 * k +: 32] = draw();
        next = sequencer_t'(wide[$bits(sequencer_t)-1:0]);

        if (chance(5))
            next.state = state_t'(4'(draw()));
        else
            next.state = state_t'(4'(draw() % 11));
        timers = '{6'd0, 6'd1, 6'd2, 6'(window) + 6'd1, 6'(window) + 6'd3, 6'd63};
        if (!chance(2))
            next.timer = timers[draw() % 6];
        case (draw() % 4)
            0: next.integral = '0;
            1: next.integral = INTEGRAL_BITS'(INTEGRAL_MAX) - INTEGRAL_BITS'(draw() % 64);
            2: next.integral = INTEGRAL_BITS'(draw() % 64);
            default: ;
        endcase
        if (chance(2))
            next.slew_shift = 3'(draw() % 3);
        if (chance(3))
            next.window_count = 5'(WINDOW - 1);
        if (chance(3))
            next.wake_count = chance(2) ? 5'(WAKE_FIRST) : 5'(WAKE_COUNT);
        if (chance(3))
            next.clamp_count = 6'(CLAMP_CYCLES - 1);
        if (chance(3))
            next.boost_count = 6'(BOOST_CYCLES - 1);
        if (chance(3))
            next.measure_cycles = chance(2) ? 7'd0 : 7'(MEASURE_LEG_MAX);
        if (chance(3))
            next.hop_count = 6'(HOP_SKIP + (chance(2) ? HOP_CHECK : HOP_WINDOW) - 1);
        if (chance(3))
            next.trim_cycles = 5'(TRIM_LIMIT - 1);
        return next;
    endfunction

    task automatic load_registers();
        sequencer_t state;
        logic [4:0] window;

        window = 5'(draw());
        state  = random_state(window);
        `BOTH(q, state)
        `BOTH(window_w, window)
        `BOTH(n_div, chance(4) ? 5'(draw()) : 5'(20 + draw() % 7))
        `BOTH(enable, !chance(8))
        `BOTH(standby, chance(4))
        `BOTH(skip_search, chance(2))
        `BOTH(skip_trim, chance(2))
        `BOTH(kp_hi, 8'(draw()))
        `BOTH(ki_hi, 8'(draw()))
        `BOTH(kp_lo, 8'(draw()))
        `BOTH(ki_lo, 8'(draw()))
        `BOTH(lock_sum, 5'(draw()))
        `BOTH(lol_sum, 5'(draw()))
        `BOTH(run_limit, 5'(draw()))
        `BOTH(wake_m, 4'(draw()))
        `BOTH(wake_pol, 1'(draw()))
        `BOTH(cal_band, 5'(draw()))
        `BOTH(cal_fine, 7'(draw()))
        `BOTH(cal_fraction, 4'(draw()))
        for (int g = 0; g < 4; g++)
            `BOTH(scale[g], chance(2) ? 8'd0 : 8'(draw()))
        `BOTH(scale_measured, 8'(draw()))
        `BOTH(restart, chance(8))
        `BOTH(kp_hi_code, 3'(draw()))
        `BOTH(kp_lo_code, 3'(draw()))
        `BOTH(ki_hi_step, 12'(draw()))
        `BOTH(ki_lo_step, 12'(draw()))
        `BOTH(slew, SLEW_BITS'(draw()))
        `BOTH(divide_busy, chance(4))
        `BOTH(scale_request, chance(8))
        `BOTH(gray_sync, 6'(draw()))
        `BOTH(count_before, 6'(draw()))
        `BOTH(restart_count, chance(8) ? 3'(draw()) : 3'd0)
        `BOTH(wake_sum, WAKE_SUM_BITS'(draw()))
        `BOTH(last_level, INTEGRAL_BITS'(draw()))
        `BOTH(dither, FRACTION_BITS'(draw()))
        `BOTH(ref_lost, chance(8))

        // Gains in use mostly match their inputs, so a start or a wake can go ahead
        #1;
        `BOTH(gains_product, chance(4) ? 13'(draw()) : dut.product)
        `BOTH(gains_ki_hi, chance(4) ? 8'(draw()) : dut.ki_hi)
        `BOTH(gains_ki_lo, chance(4) ? 8'(draw()) : dut.ki_lo)

        reg_we    = chance(8);
        reg_addr  = 4'(draw());
        reg_wdata = 16'(draw());
    endtask

    // Next-state results for the decision on early
    task automatic compare_next();
        compare("d", 256'(dut.d), 256'(reference.d));
        compare("level", 256'(dut.level), 256'(reference.level));
        compare("code_next", 256'(dut.code_next), 256'(reference.code_next));
        compare("dither_next", 256'(dut.dither_next),
                256'(reference.dither_on ? reference.dither_sum[FRACTION_BITS-1:0] : '0));
        compare("trim_done", 256'({dut.trim_done, dut.trim_done_m, dut.trim_done_pol}),
                256'({reference.trim_done, reference.trim_done_m, reference.trim_done_pol}));
        compare("measure_done", 256'(dut.measure_done), 256'(reference.measure_done));
        compare("watch_next", 256'(dut.d.run_req && dut.d.state != BAND),
                256'(reference.d.run_req && reference.d.state != BAND));
    endtask

    // Every register the falling edge writes, and the outputs
    task automatic compare_registers();
        compare("q", 256'(dut.q), 256'(reference.q));
        compare("fine", 256'(dut.fine), 256'(reference.fine));
        compare("dither", 256'(dut.dither), 256'(reference.dither));
        compare("wake_sum", 256'(dut.wake_sum), 256'(reference.wake_sum));
        compare("last_level", 256'(dut.last_level), 256'(reference.last_level));
        compare("watch", 256'(dut.watch), 256'(reference.watch));
        compare("wake", 256'({dut.wake_m, dut.wake_pol}), 256'({reference.wake_m, reference.wake_pol}));
        compare("scale_request", 256'(dut.scale_request), 256'(reference.scale_request));
        compare("gains", 256'({dut.divide_busy, dut.gains_product, dut.gains_ki_hi, dut.gains_ki_lo,
                               dut.ki_hi_step, dut.ki_lo_step, dut.slew, dut.scale_measured}),
                256'({reference.divide_busy, reference.gains_product, reference.gains_ki_hi,
                      reference.gains_ki_lo, reference.ki_hi_step, reference.ki_lo_step,
                      reference.slew, reference.scale_measured}));
        compare("outputs", 256'({reg_rdata, band, prop, pol, p, s, run_req, lock, lol, cal_fail}),
                256'({reference_reg_rdata, reference_band, reference_prop, reference_pol, reference_p,
                      reference_s, reference_run_req, reference_lock, reference_lol, reference_cal_fail}));
    endtask

    initial begin
        #10 rst_n = 1'b1;
        #10;

        for (int edge_count = 0; edge_count < EDGES; edge_count++) begin
            load_registers();
            visits[dut.q.state]++;

            // Both decisions before the edge
            early = 1'b0;
            #1 compare_next();
            early = 1'b1;
            #1 compare_next();
            if (dut.d_early !== dut.d_late || dut.code_next_early !== dut.code_next_late)
                decided++;

            // and one through it
            early = 1'(draw());
            #1 ref_clk = 1'b0;
            #1 compare_registers();
            ref_clk = 1'b1;
            #1;
        end

        $display("next_edges = %0d", EDGES);
        $display("next_checks = %0d", checks);
        $display("next_decided = %0d", decided);
        for (int k = 0; k < 11; k++)
            $display("next_visits_%0d = %0d", k, visits[k]);
        $display("next_mismatches = %0d", mismatches);
        $display("next_tb: %s", mismatches == 0 ? "PASS" : "FAIL");
        $finish;
    end

endmodule
