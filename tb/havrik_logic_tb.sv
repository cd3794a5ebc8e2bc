// Self-checking testbench of havrik_logic around a behavioural DCO and divider

`timescale 1ps/1fs

module havrik_logic_tb;

    localparam real PERIOD = 4000.0;
    localparam int  INTEGRAL_MAX = 32767;

    // Behavioural DCO: period in ps = BASE + offset + BAND_STEP * band + UNIT_STEP * load,
    // with load = fine + prop/8. At N = 25 the target (160 ps) sits at band 14, load 49.0
    // (band 13, load 73.5, is the other code for it, and a band step is 24.5 units).
    localparam real BASE_PS      = 120.0;
    localparam real BAND_STEP_PS = 2.5;
    localparam real UNIT_STEP_PS = 0.102;
    localparam real START_PS     = 100.0;
    localparam real DIV_DELAY_PS = 60.0;

    logic         ref_clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         early = 1'b0;
    logic         tcr = 1'b0;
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
    logic         lock;
    logic         lol;
    logic         cal_fail;

    havrik_logic dut (.*);

    // The reference can be held at its level, and then skips its edges on the grid
    bit ref_held = 1'b0;

    always #(PERIOD / 2) if (!ref_held) ref_clk = ~ref_clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // DCO, prescaler and counters
    // As on the transistors, pol = 1 starts the ring half a period sooner than pol = 0.
    real offset_ps = 0.0;
    real start_ps = START_PS;
    logic run = 1'b0;
    real last_tcr = -1.0e9;
    int  tcr_edges = 0;

    // The directed cases drive early and tcr themselves
    bit  direct = 1'b0;

    function automatic real dco_period();
        return BASE_PS + offset_ps + BAND_STEP_PS * band + UNIT_STEP_PS * ($countones(fine) + prop / 8.0);
    endfunction

    always @(posedge ref_clk)
        run <= run_req;

    initial begin : dco
        real t;
        int  count;
        forever begin
            wait (run === 1'b1);
            t = $realtime + start_ps + (pol ? 0.0 : dco_period() / 2.0);
            // The first count ends one DCO edge early, as the transistor divider's does
            count = 3 * p + s - 1;
            while (run === 1'b1) begin
                #(t - $realtime);
                if (run !== 1'b1)
                    break;
                count--;
                if (count == 0) begin
                    if (!direct) begin
                        tcr <= #(DIV_DELAY_PS) 1'b1;
                        tcr <= #(DIV_DELAY_PS + 100.0) 1'b0;
                    end
                    count = 3 * p + s;
                end
                t += dco_period();
            end
        end
    end

    always @(posedge tcr) begin
        last_tcr = $realtime;
        if (run_req)
            tcr_edges++;
    end

    // BBPD: fb is set by tcr and cleared by the reference's falling edge
    real phase_ps = 0.0;

    always @(posedge ref_clk) begin
        phase_ps = (last_tcr > $realtime - PERIOD / 2) ? last_tcr - $realtime : 0.0;
        if (!direct)
            early <= #20 (last_tcr > $realtime - PERIOD / 2);
    end

    // KP rule: every update moves I + KP/2 by exactly one KI step, also where KP changes
    int rule_checks = 0;
    int rule_kp_changes = 0;
    int wake_counts = 0;

    always @(negedge ref_clk) begin : kp_rule
        int  before_integral, before_kp, after_integral, after_kp, ki, step, mean_load;
        logic [3:0] before_state;
        logic [5:0] before_timer;
        logic decision, summed;

        before_integral = dut.integral;
        before_kp = dut.kp_applied;
        before_state = dut.state;
        before_timer = dut.q.timer;
        decision = early;
        // I is held during the wake boost up to the first sign change (boost code 0) and
        // over the wake's count of the load (stage 2), and at high gear's KI for the rest
        // of the boost (codes 0 and 1). The count's 8th and 24th edges set I + KP/2 to the
        // mean load of the 8 and then the 16 edges before.
        summed = int'(dut.q.wake_stage) == 2 && int'(dut.q.wake_count) == (dut.q.wake_round ? 16 : 8);
        mean_load = int'(dut.wake_sum) / (dut.q.wake_round ? 16 : 8);
        ki = (int'(dut.q.boost) == 0 && dut.q.slew_shift == 0) || int'(dut.q.wake_stage) == 2 ? 0
           : int'(dut.q.wake_stage) == 3 ? (2 * dut.ki_hi_step > 4095 ? 4095 : 2 * dut.ki_hi_step)
           : (before_state == 4'd5 || (before_state == 4'd6 && int'(dut.q.boost) != 2)) ? dut.ki_hi_step
           : (before_state == 4'd6) ? dut.ki_lo_step : 0;
        #1;
        after_integral = dut.integral;
        after_kp = dut.kp_applied;
        if ((before_state == 4'd4 || before_state == 4'd5 || before_state == 4'd6) && dut.state == before_state && before_timer >= 2
            && rst_n && after_integral > 0 && after_integral < INTEGRAL_MAX && !dut.restart) begin
            rule_checks++;
            if (after_kp != before_kp)
                rule_kp_changes++;
            step = (after_integral + 16 * after_kp) - (before_integral + 16 * before_kp);
            if (summed) begin
                wake_counts++;
                if (after_integral + 16 * after_kp != mean_load)
                    fail($sformatf("the wake count set I + KP/2 to %0d, not the mean load %0d",
                                   after_integral + 16 * after_kp, mean_load));
            end else if (step != (decision ? ki : -ki))
                fail($sformatf("I + KP/2 moved by %0d, expected %0d (KP %0d -> %0d)",
                               step, decision ? ki : -ki, before_kp, after_kp));
        end
    end

    // Gray synchroniser: the count seen after a falling edge is tcr's count at the edge before
    int  sync_checks = 0;
    int  count_at_fall = 0;
    int  quiet_edges = 0;
    int  expected_before = 0;
    logic [5:0] gray_before = '0;

    always @(negedge ref_clk) begin : gray_check
        int expected;
        expected = count_at_fall;
        count_at_fall = tcr_edges;
        gray_before = dut.gray_sync;
        #1;
        if (!run_req || !rst_n) begin
            quiet_edges = 0;
            tcr_edges = 0;
            count_at_fall = 0;
        end else if (quiet_edges < 2) begin
            quiet_edges++;
        end else begin
            sync_checks++;
            if (int'(dut.count_now) != expected % 64)
                fail($sformatf("synchronised count %0d, tcr count %0d", dut.count_now, expected % 64));
            // One tcr edge a cycle moves one bit, more only under a fast trial
            if (expected - expected_before <= 1
                && ((dut.gray_sync ^ gray_before) & ((dut.gray_sync ^ gray_before) - 6'd1)) != '0)
                fail("Gray count changed in more than one bit");
        end
        expected_before = expected;
    end

    // No code moves away from a falling edge
    time last_fall = 0;

    always @(negedge ref_clk)
        last_fall = $time;

    always @(band or fine or prop or pol or p or s or run_req)
        if (rst_n === 1'b1 && $time != last_fall)
            fail("a code changed away from a falling edge");

    // Register port
    task automatic write(input logic [3:0] addr, input logic [15:0] data);
        @(posedge ref_clk) #100;
        reg_we = 1'b1;
        reg_addr = addr;
        reg_wdata = data;
        @(negedge ref_clk) #100;
        reg_we = 1'b0;
    endtask

    task automatic read(input logic [3:0] addr, output logic [15:0] data);
        reg_addr = addr;
        #1 data = reg_rdata;
    endtask

    task automatic expect_read(input logic [3:0] addr, input logic [15:0] value, input string name);
        logic [15:0] data;
        read(addr, data);
        if (data !== value)
            fail($sformatf("%s reads %h, expected %h", name, data, value));
    endtask

    task automatic restart(input real offset);
        offset_ps = offset;
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #300 rst_n = 1'b1;
    endtask

    // Runs until lock or the cycle limit, returns the cycles taken
    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(negedge ref_clk);
            cycles++;
        end
        #1;
    endtask

    task automatic register_case();
        logic [15:0] data;

        restart(0.0);
        #1;
        expect_read(4'd0, 16'h0039, "CTRL");
        expect_read(4'd1, 16'h3402, "GEAR_HI");
        expect_read(4'd2, 16'h0D02, "GEAR_LO");
        expect_read(4'd3, 16'h0010, "SEARCH");
        expect_read(4'd4, 16'h43EC, "LOCK");
        expect_read(4'd5, 16'h0010, "WAKE");
        expect_read(4'd6, 16'h1080, "STATUS");
        expect_read(4'd7, 16'h0000, "COUNT");
        expect_read(4'd8, 16'h0810, "CAL");
        expect_read(4'd9, 16'h0000, "SCALE_A");
        expect_read(4'd10, 16'h0000, "SCALE_B");
        expect_read(4'd11, 16'h0028, "MEASURED");
        expect_read(4'd12, 16'h4C4C, "STEPS");

        // Disabled, every writable field reads back and the read-only ones ignore writes
        write(4'd0, 16'h0019);
        expect_read(4'd0, 16'h0019, "CTRL after enable = 0");
        if (run_req !== 1'b0)
            fail("run_req high with enable = 0");
        write(4'd1, 16'h5A3C);
        expect_read(4'd1, 16'h5A3C, "GEAR_HI");
        write(4'd2, 16'hC3A5);
        expect_read(4'd2, 16'hC3A5, "GEAR_LO");
        write(4'd3, 16'hFFF5);
        expect_read(4'd3, 16'h0015, "SEARCH");
        write(4'd4, 16'hFFFF);
        expect_read(4'd4, 16'h7FFF, "LOCK");
        write(4'd5, 16'hFFEB);
        expect_read(4'd5, 16'h000B, "WAKE");
        read(4'd6, data);
        write(4'd6, 16'hFFFF);
        expect_read(4'd6, data, "STATUS after a write");
        write(4'd7, 16'hFFFF);
        expect_read(4'd7, 16'h0000, "COUNT after a write");
        // CAL reads the codes in use, not the ones written
        write(4'd8, 16'hFFFF);
        expect_read(4'd8, 16'h0810, "CAL");
        write(4'd9, 16'h1234);
        expect_read(4'd9, 16'h1234, "SCALE_A");
        write(4'd10, 16'h5678);
        expect_read(4'd10, 16'h5678, "SCALE_B");
        write(4'd11, 16'hFFFF);
        expect_read(4'd11, 16'h0028, "MEASURED after a write");
        write(4'd12, 16'hFFFF);
        expect_read(4'd12, 16'h4C4C, "STEPS after a write");
        if (run_req !== 1'b0 || dut.state !== 4'd0)
            fail("register writes moved a disabled loop");
    endtask


    // SCALE from the measurement's legs and walks: the mean of the two sides' rates, rounded
    function automatic int scale_expected();
        longint fast_walk = (dut.q.measure_fast > 1) ? dut.q.measure_fast - 1 : 1;
        longint slow_walk = (dut.q.measure_total > 2) ? dut.q.measure_total - 2 : 1;
        longint rates = 250000 * (dut.q.measure_fast_legs * slow_walk + dut.q.measure_legs * fast_walk);
        longint divisor = longint'(dut.n_div) * dut.n_div * fast_walk * slow_walk;
        longint quotient = (rates + divisor / 2) / divisor;
        return (quotient < 1) ? 1 : (quotient > 255) ? 255 : int'(quotient);
    endfunction

    task automatic cold_start_case();
        int cycles;
        logic [15:0] data;

        restart(0.0);
        wait_lock(1500, cycles);
        $display("cold_start_cycles = %0d", cycles);
        if (!lock)
            fail("no lock within 1500 cycles from reset");
        if (band !== 5'd14)
            fail($sformatf("search found band %0d, expected 14", band));
        if (dut.integral < 47 * 256 || dut.integral > 51 * 256)
            fail($sformatf("I = %0.2f in lock, expected about 49", dut.integral / 256.0));
        if (dut.state !== 4'd6 || cal_fail || lol)
            fail("lock flagged outside TRACK_LO or with a fault flag");
        read(4'd6, data);
        if (data !== {2'd0, 1'b0, 5'd14, 1'b0, 1'b0, 1'b0, 1'b1, 4'd6})
            fail($sformatf("STATUS reads %h in lock", data));
        read(4'd7, data);
        if (data < 16'd15 || data > 16'd17)
            fail($sformatf("COUNT reads %0d after the search, expected 15 to 17", data));
        // 0.102 ps a unit is SCALE 51
        read(4'd11, data);
        if (int'(data[7:0]) != scale_expected())
            fail($sformatf("measured SCALE %0d, the legs give %0d", data[7:0], scale_expected()));
        if (data[7:0] < 8'd46 || data[7:0] > 8'd56)
            fail($sformatf("measured SCALE %0d, expected 51 within 10 %%", data[7:0]));
        if (phase_ps < -30.0 || phase_ps > 30.0)
            fail($sformatf("phase %0.1f ps when lock rose", phase_ps));
    endtask

    task automatic gear_write_case();
        int lost = 0;
        write(4'd2, {8'd5, 8'd1});
        repeat (300) begin
            @(negedge ref_clk) #1;
            if (lol || !lock)
                lost++;
        end
        if (lost != 0)
            fail($sformatf("lock lost for %0d cycles after a GEAR_LO write", lost));
        if (dut.kp_lo_code !== 3'd1)
            fail($sformatf("low gear KP code %0d after writing 1/8 unit, expected 1", dut.kp_lo_code));
        write(4'd2, 16'h0D02);
    endtask

    task automatic standby_case();
        int  cycles;
        int  held_integral;
        logic [4:0] held_band;
        logic [15:0] data;

        write(4'd0, 16'h0079);
        @(negedge ref_clk) #1;
        held_band = band;
        held_integral = dut.integral;
        if (run_req || dut.state !== 4'd7 || lock)
            fail("standby did not stop the loop");
        repeat (50) begin
            @(negedge ref_clk) #1;
            if (band !== held_band || dut.integral !== held_integral || run_req)
                fail("band, I or run_req moved in standby");
        end
        read(4'd6, data);
        if (data[7] !== 1'b0)
            fail("standby lost the low gear");

        write(4'd0, 16'h0039);
        @(negedge ref_clk) #1;
        if (run_req !== 1'b1 || dut.state !== 4'd6 || band !== held_band)
            fail("wake did not return to TRACK_LO with the held band");
        wait_lock(200, cycles);
        $display("relock_cycles = %0d", cycles);
        if (!lock)
            fail("no relock within 200 cycles of the wake");
    endtask

    task automatic cal_fail_case(input real offset, input logic [4:0] end_band, input string name);
        int cycles = 0;
        int locks = 0;
        restart(offset);
        while (!cal_fail && cycles < 3000) begin
            @(negedge ref_clk) #1;
            cycles++;
            if (lock)
                locks++;
        end
        $display("%s_cycles = %0d", name, cycles);
        if (!cal_fail || band !== end_band || locks != 0 || run_req)
            fail($sformatf("%s: cal_fail %b at band %0d after %0d cycles, %0d locked", name,
                           cal_fail, band, cycles, locks));
        repeat (100) begin
            @(negedge ref_clk) #1;
            if (lock || !cal_fail || band !== end_band)
                fail($sformatf("%s: CAL_FAIL did not hold", name));
        end
    endtask

    // Settings of the wake-trim trials as 2m + pol, read where run_req rises
    string trim_settings = "";
    int    trim_count = 0;

    always @(posedge run_req) begin
        #1;
        if (dut.state === 4'd4) begin
            trim_settings = {trim_settings, $sformatf(" %0d", 2 * (26 - (3 * p + s)) + pol)};
            trim_count++;
        end
    end

    // Wake trim from codes on target at N = 25. start sets the first fb's error at each
    // setting, start - 20 - 80 x (2m + pol) ps, so the trim must walk 2m + pol a step a
    // trial and keep the setting nearer the zero.
    // Starts from CAL with skip_search and waits for a state, at most limit cycles
    task automatic start_from_cal(input logic [15:0] cal, input logic [3:0] state, input int limit);
        int cycles = 0;

        write(4'd0, 16'h0019);
        write(4'd8, cal);
        write(4'd0, 16'h00B9);
        while (dut.state !== state && cycles < limit) begin
            @(negedge ref_clk) #1;
            cycles++;
        end
    endtask

    task automatic wake_trim_case(input real start, input string expected, input int kept, input string name);
        logic [15:0] data;

        restart(0.0);
        start_ps = start;
        trim_settings = "";
        trim_count = 0;
        start_from_cal({4'd0, 7'd73, 5'd13}, 4'd5, 400);
        read(4'd5, data);
        $display("%s_trials = %0d", name, trim_count);
        if (trim_settings != expected)
            fail($sformatf("%s: trials at 2m + pol%s, expected%s", name, trim_settings, expected));
        if (dut.state !== 4'd5 || data !== 16'(kept / 2 + 16 * (kept % 2)))
            fail($sformatf("%s: WAKE reads %h in state %0d, expected m %0d pol %0d", name, data,
                           dut.state, kept / 2, kept % 2));
        start_ps = START_PS;
    endtask

    // With skip_search, CAL sets I's integer part and its first four fraction bits
    task automatic cal_fraction_case();
        logic [15:0] data;

        restart(0.0);
        start_from_cal({4'd11, 7'd73, 5'd13}, 4'd4, 20);
        read(4'd8, data);
        if (dut.state !== 4'd4 || data !== {4'd11, 7'd73, 5'd13} || dut.q.integral !== {7'd73, 4'd11, 4'd0})
            fail($sformatf("cal_fraction: state %0d, CAL reads %h, I = %h", dut.state, data, dut.q.integral));
    endtask

    // Directed cases of the lock detector and the missing-reference detector
    // Each case drives early and tcr itself and prints one line.
    localparam logic [3:0] TRACK_HI = 4'd5;
    localparam logic [3:0] TRACK_LO = 4'd6;

    int directed_cases = 0;
    int directed_failures = 0;

    task automatic directed(input string name, input bit passed, input string detail);
        directed_cases++;
        if (!passed) begin
            directed_failures++;
            fail({"directed case ", name});
        end
        $display("directed = %s %s %s", name, passed ? "pass" : "fail", detail);
    endtask

    // Rises of the reference with run_req high, so tcr starts a cycle after run, as the
    // divider's first count does
    int run_age = 0;

    always @(posedge ref_clk)
        run_age <= run_req ? run_age + 1 : 0;

    // One reference cycle: the decision taken at its falling edge, and the tcr edges
    // 100 ps after its rise (one a cycle while the DCO runs)
    task automatic step(input logic decision, input int pulses = 1);
        @(posedge ref_clk) #100;
        early = decision;
        if (run_age >= 2)
            repeat (pulses) begin
                tcr = 1'b1;
                #100 tcr = 1'b0;
                #100;
            end
        @(negedge ref_clk) #1;
    endtask

    task automatic tcr_pulse();
        tcr = 1'b1;
        #100 tcr = 1'b0;
    endtask

    // Decision k of a window is early for `ones` of its 32 decisions, spread so that no
    // run is longer than seven, and the first is early
    function automatic logic [31:0] spread(input int ones);
        for (int k = 0; k < 32; k++)
            spread[k] = (k * ones) % 32 < ones;
    endfunction

    localparam logic [31:0] ALTERNATE = 32'h5555_5555;

    // Decisions written out in order, first on the left, 1 for early
    function automatic logic [31:0] decisions(input string text);
        decisions = '0;
        for (int k = 0; k < text.len() && k < 32; k++)
            decisions[k] = text[k] == "1";
    endfunction

    task automatic window(input logic [31:0] decisions);
        for (int k = 0; k < 32; k++)
            step(decisions[k]);
    endtask

    // Tracking in high gear from CAL with both skips. SCALE is set so that no gain
    // measurement runs. The first window after a wake closes early on a run over the
    // limit, once, so a run of 17 uses that up and the next decision, `first`, opens a
    // window.
    task automatic direct_start(input logic [4:0] lock_sum, input logic [4:0] lol_sum, input logic first,
                                output bit ready);
        int cycles = 0;

        restart(0.0);
        direct = 1'b1;
        early = 1'b0;
        write(4'd0, 16'h0019);
        write(4'd9, 16'h2828);
        write(4'd10, 16'h2828);
        write(4'd4, {1'b0, 5'd16, lol_sum, lock_sum});
        write(4'd8, {4'd0, 7'd64, 5'd14});
        write(4'd0, 16'h01B9);
        while (dut.state !== TRACK_HI && cycles < 10) begin
            step(first);
            cycles++;
        end
        // timer 1, then two decisions before the window may open. A start from given codes
        // runs the wake count, so the window opens at the fine count's first sign change,
        // after the coarse count's 8 decisions.
        repeat (3) step(first);
        repeat (12) step(!first);
        step(first);
        repeat (17) step(!first);
        ready = dut.state === TRACK_HI && !dut.q.window_on && !dut.q.retry_left && !lock && !lol;
    endtask

    typedef struct packed {
        logic [3:0] state;
        logic       lock;
        logic       lol;
        logic       acquire;
    } outcome_t;

    function automatic outcome_t observed();
        return '{dut.state, lock, lol, dut.q.acquire};
    endfunction

    function automatic string show(input outcome_t value);
        return $sformatf("state %0d lock %b lol %b acquire %b", value.state, value.lock, value.lol, value.acquire);
    endfunction

    // Runs the test window in the given stage (0: high gear, 1: low gear, 2: low gear in
    // lock) after passing lead-in windows, and checks the outcome at its end. Nothing may
    // change before the window's last decision. The tcr edge of decision `gap` is left
    // out, and decision `extra` gets two (-1: neither).
    task automatic lock_case(input string name, input int stage, input logic [4:0] lock_sum, input logic [4:0] lol_sum,
                             input logic [31:0] decisions, input int gap, input int extra, input outcome_t expected);
        bit ready;
        outcome_t opening, closing, result;
        string note = "";

        direct_start(lock_sum, lol_sum, stage == 0 ? decisions[0] : 1'b1, ready);
        if (stage > 0)
            window(ALTERNATE);
        if (stage > 1)
            window(ALTERNATE);
        ready = ready && dut.state === (stage == 0 ? TRACK_HI : TRACK_LO) && lock === (stage == 2) && !lol;
        opening = observed();
        for (int k = 0; k < 31; k++)
            step(decisions[k], k == gap ? 0 : k == extra ? 2 : 1);
        closing = observed();
        step(decisions[31]);
        result = observed();
        if (!ready)
            note = " (stage not reached)";
        else if (closing != opening)
            note = " (changed before the window ended)";
        directed(name, ready && closing == opening && result == expected,
                 $sformatf("%s, expected %s%s", show(result), show(expected), note));
    endtask

    task automatic lock_cases();
        outcome_t high_gear, low_gear, high_acquire, low_locked, low_lost;
        logic [31:0] sum_12, sum_24, run_16, run_17;

        high_gear    = '{TRACK_HI, 1'b0, 1'b0, 1'b0};
        high_acquire = '{TRACK_HI, 1'b0, 1'b0, 1'b1};
        low_gear     = '{TRACK_LO, 1'b0, 1'b0, 1'b0};
        low_locked   = '{TRACK_LO, 1'b1, 1'b0, 1'b0};
        low_lost     = '{TRACK_HI, 1'b0, 1'b1, 1'b1};
        sum_12 = spread(22);
        sum_24 = spread(28);
        // runs in the middle, so that both halves balance
        run_16 = decisions("00000000111111111111111100000000");
        run_17 = decisions("00000000111111111111111110000000");

        // High gear: a passing window shifts to low gear, a noisy one starts an acquisition
        lock_case("high_sum_at_lock_sum", 0, 12, 24, sum_12, -1, -1, low_gear);
        lock_case("high_sum_past_lock_sum", 0, 11, 24, sum_12, -1, -1, high_gear);
        lock_case("high_late_sum_at_lock_sum", 0, 12, 24, ~sum_12, -1, -1, low_gear);
        lock_case("high_late_sum_past_lock_sum", 0, 11, 24, ~sum_12, -1, -1, high_gear);
        lock_case("high_run_at_limit", 0, 12, 24, run_16, -1, -1, low_gear);
        lock_case("high_run_past_limit", 0, 12, 24, run_17, -1, -1, high_gear);
        lock_case("high_tcr_short", 0, 12, 24, ALTERNATE, 16, -1, high_gear);
        lock_case("high_tcr_extra", 0, 12, 24, ALTERNATE, -1, 16, high_gear);
        lock_case("high_sum_at_lol_sum", 0, 12, 24, sum_24, -1, -1, high_gear);
        lock_case("high_early_excess", 0, 12, 23, sum_24, -1, -1, high_acquire);
        // The last 16 decisions must balance within 3/4 of lock_sum as well (9, so 8 for an
        // even sum): a tail parked early passes on the window's sum alone
        lock_case("high_tail_parked", 0, 12, 24, decisions("10101010101010101111111011111110"), -1, -1, high_gear);
        lock_case("high_tail_at_limit", 0, 12, 24, decisions("10101010101010101110111011101110"), -1, -1, low_gear);
        lock_case("high_tail_past_limit", 0, 12, 24, decisions("10101010101010101111011101111110"), -1, -1, high_gear);
        lock_case("high_tail_late_past_limit", 0, 12, 24, decisions("01010101010101010001000100000001"), -1, -1, high_gear);
        lock_case("high_late_excess", 0, 12, 23, ~sum_24, -1, -1, high_acquire);

        // Low gear: a passing window sets lock
        lock_case("low_sum_at_lock_sum", 1, 12, 24, sum_12, -1, -1, low_locked);
        lock_case("low_sum_past_lock_sum", 1, 11, 24, sum_12, -1, -1, low_gear);
        lock_case("low_late_sum_at_lock_sum", 1, 12, 24, ~sum_12, -1, -1, low_locked);
        lock_case("low_late_sum_past_lock_sum", 1, 11, 24, ~sum_12, -1, -1, low_gear);
        lock_case("low_run_at_limit", 1, 12, 24, run_16, -1, -1, low_locked);
        lock_case("low_run_past_limit", 1, 12, 24, run_17, -1, -1, low_gear);
        lock_case("low_tail_parked", 1, 12, 24, decisions("10101010101010101111111011111110"), -1, -1, low_gear);
        lock_case("low_tail_balanced", 1, 12, 24, decisions("10101010101010101101001011010010"), -1, -1, low_locked);
        lock_case("low_tail_at_limit", 1, 12, 24, decisions("10101010101010101110111011101110"), -1, -1, low_locked);
        lock_case("low_tail_past_limit", 1, 12, 24, decisions("10101010101010101111011101111110"), -1, -1, low_gear);
        lock_case("low_tcr_short", 1, 12, 24, ALTERNATE, 16, -1, low_gear);
        lock_case("low_tcr_extra", 1, 12, 24, ALTERNATE, -1, 16, low_gear);

        // Low gear in lock: only a sum past lol_sum clears lock
        lock_case("locked_sum_past_lock_sum", 2, 12, 24, ~spread(25), -1, -1, low_locked);
        lock_case("locked_sum_at_lol_sum", 2, 12, 24, sum_24, -1, -1, low_locked);
        lock_case("locked_late_sum_at_lol_sum", 2, 12, 24, ~sum_24, -1, -1, low_locked);
        lock_case("locked_early_excess", 2, 12, 23, sum_24, -1, -1, low_lost);
        lock_case("locked_late_excess", 2, 12, 23, ~sum_24, -1, -1, low_lost);
    endtask

    // A wake from standby in low gear, its decisions written out from the cycle after run
    // rises, which decides nothing. The slew crosses on the second decision, the coarse count
    // takes 8, I is set on the 10th, and the fine count and the lock window open at the sign
    // change of the 11th. The window's first 16 are the fine count's, alternating as its slew
    // forces them, and its last 16 are the tail's, where a phase parked on one side must not
    // raise lock.
    task automatic wake_tail_case(input string name, input string tail, input logic expected);
        bit ready;
        int opened = -1;
        string text;

        direct_start(12, 24, 1'b1, ready);
        window(ALTERNATE);
        window(ALTERNATE);
        ready = ready && lock && dut.state === TRACK_LO;
        write(4'd0, 16'h01F9);
        repeat (6) step(1'b0);
        write(4'd0, 16'h01B9);
        while (!run_req)
            step(1'b0);
        text = {"0", "01", "0101010", "1", "0101010101010101", tail};
        for (int k = 0; k < text.len(); k++) begin
            step(text[k] == "1");
            if (opened < 0 && dut.q.window_on)
                opened = k;
        end
        directed(name, ready && opened == 11 && lock === expected && dut.state === TRACK_LO,
                 $sformatf("window opened on decision %0d, lock %b after the tail %s, expected %b", opened, lock,
                           tail, expected));
    endtask

    // The tail's KI is twice high gear's and saturates at the largest KI step, 4095
    task automatic wake_tail_ki_case(input int ki, input int step_expected, input int tail_expected, input string name);
        int cycles = 0;

        restart(0.0);
        direct = 1'b1;
        early = 1'b0;
        write(4'd0, 16'h0019);
        // SCALE 1 at N = 25: a KI step of KI * 1000 / 50
        write(4'd9, 16'h0101);
        write(4'd10, 16'h0101);
        write(4'd1, 16'((ki << 8) | 16));
        write(4'd8, {4'd0, 7'd64, 5'd14});
        write(4'd0, 16'h01B9);
        while (int'(dut.q.wake_stage) != 3 && cycles < 100) begin
            step(cycles % 2 == 0);
            cycles++;
        end
        #1;
        directed(name, int'(dut.q.wake_stage) == 3 && int'(dut.ki_hi_step) == step_expected
                       && int'(dut.next_early.ki_now) == tail_expected,
                 $sformatf("KI step %0d, tail's %0d after %0d decisions, expected %0d and %0d", dut.ki_hi_step,
                           dut.next_early.ki_now, cycles, step_expected, tail_expected));
        direct = 1'b0;
    endtask

    // Guard band: a start from given codes within 10 units of an end of the fine array hops
    // the band toward that end on its first decision; code 10 and 116 stay
    task automatic guard_case(input int code, input int band_after, input logic [3:0] state_after, input string name);
        int cycles = 0;

        restart(0.0);
        direct = 1'b1;
        early = 1'b0;
        write(4'd0, 16'h0019);
        write(4'd9, 16'h2828);
        write(4'd10, 16'h2828);
        write(4'd8, {4'd0, 7'(code), 5'd14});
        write(4'd0, 16'h01B9);
        while (!dut.q.have_decision && dut.state !== 4'd10 && cycles < 20) begin
            step(1'b1);
            cycles++;
        end
        directed(name, int'(band) == band_after && dut.state === state_after,
                 $sformatf("from band 14, code %0d: band %0d, state %0d after %0d cycles, expected band %0d, state %0d",
                           code, band, dut.state, cycles, band_after, state_after));
        direct = 1'b0;
    endtask

    // Reference held high or low in lock while tcr runs on: lock falls and lol and
    // STATUS[13] rise on the seventh tcr edge after the last falling edge (QUIET_EDGES
    // quiet edges behind two synchroniser flops and the flop of the value seen before).
    // After a reference held low comes back, the loop restarts once.
    task automatic reference_case(input logic level);
        bit ready;
        int limit;
        int falls = 0;
        int fell_at = -1;
        int rose_at = -1;
        int cycles = 0;
        bit lol_kept = 1'b1;
        logic [15:0] status;
        string name;

        name = level ? "high" : "low";
        // the seventh tcr edge after the last falling edge, as the loop logic documents it
        limit = 7;
        direct_start(12, 24, 1'b1, ready);
        window(ALTERNATE);
        window(ALTERNATE);
        ready = ready && lock && dut.state === TRACK_LO;

        // tcr goes on 100 ps after the rises that no longer come
        if (level) begin
            @(posedge ref_clk);
            ref_held = 1'b1;
        end else begin
            ref_held = 1'b1;
            #(PERIOD / 2 - 1);
        end
        #100;
        for (int edges = 1; edges <= limit + 10; edges++) begin
            tcr_pulse();
            #1;
            read(4'd6, status);
            if (edges == limit - 1)
                directed({"ref_lost_", name, "_one_short"}, ready && lock && !lol && status[13] === 1'b0,
                         $sformatf("%0d tcr edges: lock %b lol %b STATUS[13] %b", edges, lock, lol, status[13]));
            if (edges == limit)
                directed({"ref_lost_", name, "_at_limit"}, ready && !lock && lol && status[13] === 1'b1,
                         $sformatf("%0d tcr edges: lock %b lol %b STATUS[13] %b", edges, lock, lol, status[13]));
            if (edges > limit && (lock || !lol))
                fail("the missing reference flag did not hold");
            #3899;
        end
        ref_held = 1'b0;
        if (level)
            return;

        // Back on the grid: the restart is a standby of RESTART_CYCLES from the fourth
        // falling edge, and lock comes back with the first passing window after the wake
        while (!lock && cycles < 100) begin
            step(cycles % 2 == 0);
            cycles++;
            if (!run_req && fell_at < 0)
                fell_at = cycles;
            if (run_req && fell_at >= 0 && rose_at < 0)
                rose_at = cycles;
            if (!lock && !lol)
                lol_kept = 1'b0;
        end
        repeat (40) begin
            step(cycles % 2 == 0);
            cycles++;
            if (!run_req)
                falls++;
        end
        directed("ref_lost_return", ready && fell_at == 4 && rose_at - fell_at == 4 && lock && !lol
                 && lol_kept && falls == 0,
                 $sformatf("run_req low at edges %0d to %0d, lock at edge %0d, lol kept %b, later stops %0d",
                           fell_at, rose_at - 1, cycles - 40, lol_kept, falls));
    endtask


    // Gain arithmetic against its rules, from a parked loop. The serial divider must land
    // every gain within GAIN_CYCLES edges of the write, including the saturated ones.
    localparam int GAIN_CYCLES = 34;

    function automatic int ki_expected(input int ki, input int product);
        int quotient = (ki * 1000 + product) / (2 * product);
        return (quotient > 4095) ? 4095 : quotient;
    endfunction

    // in quarter units
    function automatic int slew_expected(input int product);
        int quotient = (12000 + product / 2) / product;
        return (quotient < 4) ? 4 : (quotient > 63) ? 63 : quotient;
    endfunction

    task automatic gain_arithmetic_case(input int ki_hi, input int ki_lo, input int scale, input string name);
        int product = 25 * scale;
        int cycles = 0;
        bit landed = 1'b0;

        write(4'd9, 16'((scale << 8) | scale));
        write(4'd10, 16'((scale << 8) | scale));
        write(4'd1, 16'((ki_hi << 8) | 24));
        write(4'd2, 16'((ki_lo << 8) | 24));
        while (!landed && cycles < GAIN_CYCLES) begin
            @(negedge ref_clk) #1;
            cycles++;
            landed = int'(dut.ki_hi_step) == ki_expected(ki_hi, product)
                  && int'(dut.ki_lo_step) == ki_expected(ki_lo, product)
                  && int'(dut.slew) == slew_expected(product);
        end
        directed(name, landed,
                 $sformatf("KI %0d/%0d slew %0d after %0d edges, expected %0d/%0d slew %0d", dut.ki_hi_step,
                           dut.ki_lo_step, dut.slew, cycles, ki_expected(ki_hi, product),
                           ki_expected(ki_lo, product), slew_expected(product)));
    endtask

    // A SCALE written in standby must be in use from the wake's first decision: the wake
    // waits for the divider rather than running on the old gains
    task automatic wake_gains_case();
        int cycles;
        int expected;

        write(4'd0, 16'h0079);
        repeat (4) @(negedge ref_clk);
        write(4'd9, 16'h3030);
        write(4'd10, 16'h3030);
        write(4'd0, 16'h0039);
        cycles = 0;
        while (!run_req && cycles < 2 * GAIN_CYCLES) begin
            @(negedge ref_clk) #1;
            cycles++;
        end
        expected = ki_expected(52, 25 * 48);
        directed("wake_waits_for_gains", run_req && cycles >= 20 && int'(dut.ki_hi_step) == expected
                                         && int'(dut.slew) == slew_expected(25 * 48),
                 $sformatf("run_req after %0d edges with KI %0d slew %0d, expected KI %0d slew %0d", cycles,
                           dut.ki_hi_step, dut.slew, expected, slew_expected(25 * 48)));
    endtask

    // The load (I + KP/2, in 1/256 unit) at which the DCO runs on target at N = 25 in the
    // present band. A snapshot of the load in lock is no reference, because it moves by a
    // few KI steps from edge to edge.
    function automatic int on_target_load();
        return $rtoi(256.0 * (PERIOD / 25.0 - BASE_PS - offset_ps - BAND_STEP_PS * band) / UNIT_STEP_PS + 0.5);
    endfunction

    // A wake whose DCO has moved while it stood by: the count must set I + KP/2 to the
    // new target, shift_units below the old one (the DCO period grows by as many units)
    task automatic wake_count_case(input real shift_units, input string name);
        int cycles, load_before, load_after, expected;
        logic counted;

        wait_lock(400, cycles);
        load_before = on_target_load();
        write(4'd0, 16'h0079);
        repeat (10) @(negedge ref_clk);
        offset_ps += shift_units * UNIT_STEP_PS;
        write(4'd0, 16'h0039);
        counted = 1'b0;
        cycles = 0;
        while (!counted && cycles < 100) begin
            @(negedge ref_clk) #1;
            cycles++;
            counted = int'(dut.q.wake_stage) == 3;
        end
        load_after = int'(dut.integral) + 16 * int'(dut.kp_applied);
        expected = on_target_load();
        directed(name, counted && load_after - expected <= 64 && expected - load_after <= 64,
                 $sformatf("I + KP/2 %0d after the count on edge %0d, %0d before the standby, expected %0d",
                           load_after, cycles, load_before, expected));
    endtask

    // After the first sign change a wake runs high gear's KP, whatever gear it returns to
    task automatic wake_low_gear_kp_case();
        int cycles, checked, wrong;
        logic in_boost;

        wait_lock(400, cycles);
        write(4'd0, 16'h0079);
        write(4'd2, 16'h0D01);
        repeat (40) @(negedge ref_clk);
        write(4'd0, 16'h0039);
        checked = 0;
        wrong = 0;
        repeat (60) begin
            @(negedge ref_clk);
            in_boost = int'(dut.state) == 6 && (int'(dut.q.boost) == 1 || (int'(dut.q.boost) == 0 && dut.q.slew_shift != 0));
            #1;
            if (in_boost) begin
                checked++;
                if (dut.kp_applied != dut.kp_hi_code)
                    wrong++;
            end
        end
        directed("wake_low_gear_kp", checked > 10 && wrong == 0 && dut.kp_hi_code != dut.kp_lo_code,
                 $sformatf("%0d boost edges in low gear, %0d not at high gear's KP code %0d (low gear's %0d)",
                           checked, wrong, dut.kp_hi_code, dut.kp_lo_code));
        write(4'd2, 16'h0D02);
    endtask

    // Gains at N other than the reset value, worked out by hand: KI step = KI * 1000 / (2 N SCALE),
    // slew = 12000 / (N SCALE) quarter units, KP code = KP in eighths of the unit's phase step
    task automatic gain_known_case(input int n, input int scale, input int kp, input int ki_hi, input int ki_lo, input int ki_hi_step,
                                   input int ki_lo_step, input int slew, input int kp_code, input string name);
        int cycles = 0;
        bit landed = 1'b0;

        write(4'd0, 16'(n));
        write(4'd9, 16'((scale << 8) | scale));
        write(4'd10, 16'((scale << 8) | scale));
        repeat (GAIN_CYCLES) @(negedge ref_clk);
        write(4'd1, 16'((ki_hi << 8) | kp));
        write(4'd2, 16'((ki_lo << 8) | kp));
        while (!landed && cycles < GAIN_CYCLES) begin
            @(negedge ref_clk) #1;
            cycles++;
            landed = int'(dut.ki_hi_step) == ki_hi_step && int'(dut.ki_lo_step) == ki_lo_step && int'(dut.slew) == slew
                  && int'(dut.kp_hi_code) == kp_code && int'(dut.kp_lo_code) == kp_code;
        end
        directed(name, landed,
                 $sformatf("N %0d: KI %0d/%0d slew %0d KP code %0d after %0d edges, expected %0d/%0d slew %0d KP code %0d",
                           n, dut.ki_hi_step, dut.ki_lo_step, dut.slew, dut.kp_hi_code, cycles, ki_hi_step,
                           ki_lo_step, slew, kp_code));
    endtask

    task automatic gain_arithmetic_cases();
        restart(0.0);
        write(4'd0, 16'd25);
        gain_arithmetic_case(52, 13, 51, "gains_typical");
        gain_arithmetic_case(255, 1, 1, "gains_saturated");
        gain_arithmetic_case(0, 200, 255, "gains_largest_product");
        gain_arithmetic_case(77, 3, 7, "gains_uneven");
        // KP of 16 eighths takes 7, and the 1.375 ps cap leaves 6 eighths of a 1.6 ps unit at
        // N = 20 and 5 of a 2.08 ps unit at N = 26
        gain_known_case(20, 40, 16, 26, 13, 16, 8, 15, 6, "gains_n20");
        gain_known_case(26, 40, 16, 26, 13, 13, 6, 12, 5, "gains_n26");
        // the reset gains: 2 eighths where the cap allows them, one eighth where a 5.72 ps unit
        // would put 2 eighths past 1.375 ps
        gain_known_case(26, 40, 2, 52, 13, 25, 6, 12, 2, "gains_n26_reset");
        gain_known_case(26, 110, 2, 52, 13, 9, 2, 4, 1, "gains_n26_reset_capped");
        // both gears saturate at 4095; KP's code is capped at 7
        gain_known_case(20, 1, 16, 1, 255, 25, 4095, 63, 7, "gains_n20_low_saturated");
        gain_known_case(20, 1, 16, 255, 1, 4095, 25, 63, 7, "gains_n20_high_saturated");
    endtask

    initial begin
        register_case();
        cold_start_case();
        gear_write_case();
        standby_case();
        wake_gains_case();
        wake_count_case(4.0, "wake_count_slower");
        wake_count_case(-4.0, "wake_count_faster");
        wake_count_case(0.0, "wake_count_none");
        wake_low_gear_kp_case();
        cal_fail_case(45.0, 5'd0, "cal_fail_slow");
        cal_fail_case(-55.0, 5'd31, "cal_fail_fast");
        // First errors 170, 90, 10 and -70 ps at 2m + pol = 0 to 3, so (1,0) is kept
        wake_trim_case(190.0, " 1 2 3", 2, "wake_trim_up");
        // First errors 10 and -70 ps at (0,0) and (0,1), one step down from the reset value
        wake_trim_case(30.0, " 1 0", 0, "wake_trim_down");
        cal_fraction_case();
        lock_cases();
        reference_case(1'b1);
        reference_case(1'b0);
        wake_tail_case("wake_tail_parked", "1111111011111110", 1'b0);
        wake_tail_case("wake_tail_balanced", "1101001011010010", 1'b1);
        wake_tail_ki_case(40, 800, 1600, "wake_tail_ki_doubled");
        wake_tail_ki_case(120, 2400, 4095, "wake_tail_ki_saturated");
        guard_case(117, 15, 4'd10, "guard_top");
        guard_case(116, 14, TRACK_HI, "guard_below_top");
        guard_case(9, 13, 4'd10, "guard_bottom");
        guard_case(10, 14, TRACK_HI, "guard_above_bottom");
        gain_arithmetic_cases();

        if (rule_kp_changes < 4)
            fail($sformatf("only %0d KP changes were checked", rule_kp_changes));
        if (sync_checks < 500)
            fail($sformatf("only %0d synchroniser checks", sync_checks));
        if (wake_counts < 1)
            fail("no wake count of the load was checked");

        $display("rule_checks = %0d", rule_checks);
        $display("rule_kp_changes = %0d", rule_kp_changes);
        $display("wake_counts = %0d", wake_counts);
        $display("sync_checks = %0d", sync_checks);
        $display("directed_cases = %0d", directed_cases);
        $display("directed_failures = %0d", directed_failures);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "logic_tb: FAIL");
        $display("logic_tb: PASS");
        $finish;
    end

endmodule
