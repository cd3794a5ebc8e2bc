// Self-checking testbench of havrik_logic around a behavioural DCO phase model

`timescale 1ps/1ps

module havrik_logic_tb;

    localparam int  PERIOD = 4000;          // 250 MHz reference
    localparam real UNIT_STEP_PS = 1.7;     // phase step per fine unit per reference cycle

    localparam int KP_HI = 2;
    localparam int KP_LO = 1;
    localparam int KI_HI = 32;
    localparam int KI_LO = 8;
    localparam int BOOST = 32;
    localparam int INTEGRAL_MAX = 32767;
    localparam int KP_LSB = 64;             // I LSBs per half unit of KP

    // Lock is judged after this many updates, against this bound
    localparam int  SETTLE_UPDATES = 150;
    localparam real LOCK_BOUND_PS = 5.0;

    logic         ref_clk = 1'b0;
    logic         rst_n;
    logic         early = 1'b0;
    logic         tcr = 1'b0;
    logic [4:0]   n_div = 5'd25;
    logic [4:0]   preset_band = 5'd16;
    logic [6:0]   preset_fine = 7'd64;
    logic         preset_pol = 1'b0;
    logic [3:0]   wake_m = 4'd3;
    logic [4:0]   band;
    logic [126:0] fine;
    logic [2:0]   prop;
    logic         pol;
    logic [3:0]   p;
    logic [1:0]   s;
    logic         run_req;

    havrik_logic #(
        .KP_HI (KP_HI),
        .KP_LO (KP_LO),
        .KI_HI (KI_HI),
        .KI_LO (KI_LO),
        .BOOST (BOOST)
    ) dut (.*);

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    int failures = 0;
    int r3_failures = 0;
    int r3_changes = 0;
    int clamp_high_edges = 0;
    int clamp_low_edges = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    function automatic int fine_code();
        return $countones(fine);
    endfunction

    function automatic bit is_thermometer();
        for (int k = 0; k < 127; k++)
            if (fine[k] !== (k < fine_code()))
                return 1'b0;
        return 1'b1;
    endfunction

    // Output edges
    time last_fall = 0;

    always @(negedge ref_clk)
        last_fall = $time;

    always @(band or fine or prop or pol or p or s or run_req)
        if (rst_n === 1'b1 && $time != last_fall)
            fail("an output changed away from a falling edge");

    // Retime and phase model
    // The model DCO starts at R0 and its first divided edge lands start_error_ps after
    // R1. Each later period adds UNIT_STEP_PS per unit of load away from load_lock,
    // using the mean load of the two half periods. Decisions before R1 are held early,
    // so a filter that starts too soon shows up in the checks.
    logic run = 1'b0;
    bit   model_on = 1'b0;
    bit   forced = 1'b0;
    bit   forced_early = 1'b0;
    real  start_error_ps;
    real  load_lock;
    real  phase_error_ps = 0.0;
    real  load_at_rise = 0.0;
    int   running_rises = 0;

    function automatic real load_now();
        return fine_code() + 0.5 * prop;
    endfunction

    always @(posedge ref_clk) begin
        if (run) begin
            running_rises++;
            if (running_rises == 1)
                phase_error_ps = start_error_ps;
            else
                phase_error_ps += UNIT_STEP_PS * (0.5 * (load_at_rise + load_now()) - load_lock);
        end
        load_at_rise = load_now();

        if (forced)
            early <= forced_early;
        else if (model_on && running_rises >= 1)
            early <= (phase_error_ps < 0.0);
        else
            early <= 1'b1;

        run <= run_req;
    end

    // Filter checks
    // Every update must match the PI rule with the gear in force, and the mean
    // load I + KP/2 may move by exactly one KI step, also where KP changes.
    int  integral_before = 0;
    int  kp_before = 0;
    real dither_error = 0.0;
    int  updates = 0;
    bit  track_checks = 1'b0;

    function automatic int gear_kp(input int update);
        if (update == 0)
            return 0;
        return (update <= BOOST) ? KP_HI : KP_LO;
    endfunction

    function automatic int gear_ki(input int update);
        return (update <= BOOST) ? KI_HI : KI_LO;
    endfunction

    always @(negedge ref_clk) begin : filter_check
        int  integral_after;
        int  kp_after;
        int  ki;
        int  expected;
        int  mean_step;
        bit  decision;

        decision = early;
        integral_before = dut.integral;
        #1;

        if (track_checks && running_rises >= 1) begin
            updates++;
            integral_after = dut.integral;
            kp_after = gear_kp(updates);
            ki = gear_ki(updates);

            expected = integral_before + (decision ? ki : -ki) + (kp_before - kp_after) * KP_LSB;
            if (expected > INTEGRAL_MAX)
                expected = INTEGRAL_MAX;
            if (expected < 0)
                expected = 0;
            if (integral_after != expected)
                fail($sformatf("update %0d: I = %0d, expected %0d", updates, integral_after, expected));

            if (prop != (decision ? kp_after : 0))
                fail($sformatf("update %0d: prop = %0d with early = %0d", updates, prop, decision));

            if (kp_after != kp_before && integral_after > 0 && integral_after < INTEGRAL_MAX) begin
                r3_changes++;
                mean_step = (integral_after + KP_LSB * kp_after) - (integral_before + KP_LSB * kp_before);
                if (mean_step != (decision ? ki : -ki)) begin
                    r3_failures++;
                    fail($sformatf("R3: I + KP/2 stepped by %0d/256 at KP %0d -> %0d",
                                   mean_step, kp_before, kp_after));
                end
            end
            kp_before = kp_after;

            if (!is_thermometer())
                fail("fine is not a thermometer code");
            if (!(fine_code() == integral_after / 256 ||
                  fine_code() == integral_after / 256 + 1 && integral_after / 256 < 127))
                fail($sformatf("fine code %0d does not follow I = %0d", fine_code(), integral_after));

            // A first-order modulator keeps the summed code within one unit of the summed I.
            // The top unit clamps the carry, so the sum starts afresh there.
            if (integral_after / 256 == 127)
                dither_error = 0.0;
            else
                dither_error += fine_code() - integral_after / 256.0;
            if (dither_error >= 1.0 || dither_error <= -1.0)
                fail($sformatf("dither sum is %0.3f units off I", dither_error));

            if (integral_after == INTEGRAL_MAX)
                clamp_high_edges++;
            if (integral_after == 0)
                clamp_low_edges++;
        end
    end

    // Wake from reset with the sequence checks
    task automatic wake(input int n, input int m, input int preset);
        automatic int short_count = n - m;

        rst_n = 1'b0;
        track_checks = 1'b0;
        n_div = 5'(n);
        wake_m = 4'(m);
        preset_fine = 7'(preset);
        preset_band = 5'(n);
        preset_pol = ~preset_pol;
        repeat (3) @(posedge ref_clk);
        run = 1'b0;
        running_rises = 0;
        updates = 0;
        kp_before = 0;
        dither_error = 0.0;

        if (band !== preset_band || pol !== preset_pol || prop !== 3'd0 || run_req !== 1'b0)
            fail("codes in reset are not the presets");
        if (fine !== ((127'd1 << preset) - 127'd1))
            fail("fine in reset is not the preset code");
        if (p !== 4'(short_count / 3) || s !== 2'(short_count % 3))
            fail($sformatf("P/S in reset are %0d/%0d, expected those of N - m = %0d", p, s, short_count));

        // Release just after a rising edge
        #100 rst_n = 1'b1;
        track_checks = 1'b1;

        @(negedge ref_clk) #1;
        if (run_req !== 1'b0)
            fail("run_req rose on the first falling edge after release");
        @(negedge ref_clk) #1;
        if (run_req !== 1'b1)
            fail("run_req did not rise on the second falling edge after release");
        if (p !== 4'(short_count / 3) || s !== 2'(short_count % 3))
            fail("P/S left N - m before R0");

        // R0 and F0
        @(posedge ref_clk) #1;
        if (run !== 1'b1)
            fail("retime did not pass run_req at R0");
        @(negedge ref_clk) #1;
        if (p !== 4'(n / 3) || s !== 2'(n % 3))
            fail($sformatf("P/S at F0 are %0d/%0d, expected those of N = %0d", p, s, n));
        if (prop !== 3'd0 || dut.integral !== preset * 256)
            fail("the filter acted on a decision before R1");
    endtask

    // Lock from a start error
    task automatic lock_case(input string name, input int n, input int m, input int preset,
                             input real error_ps, input real lock_load, input int cycles);
        automatic real worst_ps = 0.0;

        start_error_ps = error_ps;
        load_lock = lock_load;
        model_on = 1'b1;
        forced = 1'b0;
        wake(n, m, preset);

        repeat (cycles) begin
            @(posedge ref_clk) #1;
            if (updates >= SETTLE_UPDATES && (phase_error_ps > worst_ps || -phase_error_ps > worst_ps))
                worst_ps = (phase_error_ps > 0.0) ? phase_error_ps : -phase_error_ps;
        end

        $display("%s_error_ps = %0.2f", name, worst_ps);
        if (worst_ps > LOCK_BOUND_PS)
            fail($sformatf("%s: phase error %0.2f ps after settling", name, worst_ps));
        model_on = 1'b0;
    endtask

    // Integral clamp under a constant decision
    task automatic clamp_case(input bit decision, input int preset, input int cycles);
        forced = 1'b1;
        forced_early = decision;
        clamp_high_edges = 0;
        clamp_low_edges = 0;
        wake(22, 2, preset);

        repeat (cycles) @(posedge ref_clk);
        #1;

        if (decision) begin
            if (dut.integral !== INTEGRAL_MAX || fine !== {127{1'b1}} || clamp_high_edges < 50)
                fail($sformatf("I did not hold the top clamp (I = %0d)", dut.integral));
        end else begin
            if (dut.integral !== 0 || fine !== '0 || clamp_low_edges < 50)
                fail($sformatf("I did not hold the bottom clamp (I = %0d)", dut.integral));
        end
        forced = 1'b0;
    endtask

    initial begin
        lock_case("lock_late", 25, 3, 64, 20.0, 64.70, 600);
        lock_case("lock_early", 20, 5, 64, -20.0, 63.35, 600);
        lock_case("lock_low_end", 26, 7, 3, 20.0, 2.20, 600);
        clamp_case(1'b1, 124, 200);
        clamp_case(1'b0, 3, 200);

        if (r3_changes < 6)
            fail($sformatf("only %0d KP changes were checked for R3", r3_changes));

        $display("r3_kp_changes = %0d", r3_changes);
        $display("r3_failures = %0d", r3_failures);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "logic_tb: FAIL");
        $display("logic_tb: PASS");
        $finish;
    end

endmodule
