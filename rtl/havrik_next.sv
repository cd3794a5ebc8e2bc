// Next state of the loop logic's registers for one detector decision, computed from the
// present registers alone: the sequencer, the filter step, the wake count's mean, and the
// level, dither and code of the fine array. The loop logic instances it once for each
// decision, and early only picks one of the two results at the registers' inputs, so the
// decision passes no adder or clamp on its way to a register.

module havrik_next
    import havrik_pkg::*;
(
    input  logic                     early,
    input  sequencer_t               q,

    // Register port
    input  logic [4:0]               n_div,
    input  logic                     enable,
    input  logic                     standby,
    input  logic                     skip_search,
    input  logic                     skip_trim,
    input  logic [4:0]               window_w,
    input  logic [4:0]               lock_sum,
    input  logic [4:0]               lol_sum,
    input  logic [4:0]               run_limit,
    input  logic [3:0]               wake_m,
    input  logic                     wake_pol,
    input  logic [4:0]               cal_band,
    input  logic [6:0]               cal_fine,
    input  logic [3:0]               cal_fraction,
    input  logic [7:0]               scale [4],
    input  logic                     restart,

    // Gains, counts and the other registers
    input  logic [2:0]               kp_hi_code,
    input  logic [2:0]               kp_lo_code,
    input  logic [11:0]              ki_hi_step,
    input  logic [11:0]              ki_lo_step,
    input  logic [SLEW_BITS-1:0]     slew,
    input  logic                     gains_ready,
    input  logic [5:0]               count_now,
    input  logic [5:0]               count_before,
    input  logic                     ref_restart,
    // the mean reads only the sum's upper bits
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [WAKE_SUM_BITS-1:0] wake_sum,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [FRACTION_BITS-1:0] dither,

    output sequencer_t               d,
    output logic                     trim_done,
    output logic [3:0]               trim_done_m,
    output logic                     trim_done_pol,
    output logic                     measure_done,
    output logic [INTEGRAL_BITS-1:0] level,
    output logic [FRACTION_BITS-1:0] dither_next,
    output logic [6:0]               code_next
);

    // Fields of q under the names the code below reads
    state_t                   state;
    logic [INTEGRAL_BITS-1:0] integral;
    logic [2:0]               kp_applied;
    logic [4:0]               band;

    assign state      = q.state;
    assign integral   = q.integral;
    assign kp_applied = q.kp_applied;
    assign band       = q.band;

    // Dither, wake slew and the offsets of the measurement and the hop on the next fine code
    logic dither_on;
    logic slew_on;
    logic measure_on;
    logic hop_on;

    // Filter step, shared by tracking and the trim trials
    logic        tracking;
    logic [2:0]  kp_target;
    logic [11:0] ki_now;
    int          filter_sum;
    logic [INTEGRAL_BITS-1:0] filter_integral;

    // Load summed by the wake count, prop in LSBs of I, and the I it gives
    logic                     wake_round_end;
    logic                     wake_recover;
    logic                     wake_coarse;
    int                       wake_mean;
    logic [INTEGRAL_BITS-1:0] wake_integral;

    assign tracking = state == TRACK_HI || state == TRACK_LO;

    always_comb begin
        if (state == MEASURE || state == HOP)
            kp_target = '0;
        else if (state == WAKETRIM || (q.boost == BOOST_FULL && q.slew_shift == '0))
            kp_target = 3'(KP_FULL);
        else if (q.boost != BOOST_OFF || state == TRACK_HI)
            kp_target = kp_hi_code;
        else
            kp_target = kp_lo_code;

        // The trim trials and the boost up to the first sign change hold I, because the
        // slew would otherwise wind I up and overshoot after the sign change.
        if (state == WAKETRIM || state == MEASURE || state == HOP
            || (q.boost == BOOST_FULL && q.slew_shift == '0) || q.wake_stage == WAKE_SUM)
            ki_now = '0;
        else
            // twice high gear's KI in a wake's tail, for I's last tenths of a unit, saturated
            // as the divider saturates a step
            ki_now = (q.wake_stage == WAKE_TAIL) ? ((ki_hi_step > 12'(KI_STEP_MAX / 2)) ? 12'(KI_STEP_MAX)
                                                                                  : 12'(ki_hi_step << 1))
                   : (state == TRACK_HI || q.boost != BOOST_OFF) ? ki_hi_step : ki_lo_step;

        // Move I by (KP_old - KP_new)/2 on every KP change, so the mean load I + KP/2
        // and with it the mean frequency does not step.
        filter_sum = int'(integral) + (early ? int'(ki_now) : -int'(ki_now))
                   + (int'(kp_applied) - int'(kp_target)) * KP_TO_INTEGRAL;
        // I + KP/2 at the mean load
        wake_round_end = int'(q.wake_count) == (q.wake_round ? WAKE_COUNT : WAKE_FIRST);
        wake_mean = (q.wake_round ? int'(wake_sum[WAKE_SUM_BITS-1:$clog2(WAKE_COUNT)])
                                  : int'(wake_sum[WAKE_SUM_BITS-1:$clog2(WAKE_FIRST)]))
                  - int'(kp_target) * KP_TO_INTEGRAL;
        if (wake_mean < 0)
            wake_integral = '0;
        else if (wake_mean > INTEGRAL_MAX)
            wake_integral = INTEGRAL_BITS'(INTEGRAL_MAX);
        else
            wake_integral = INTEGRAL_BITS'(wake_mean);

        if (filter_sum < 0)
            filter_integral = '0;
        else if (filter_sum > INTEGRAL_MAX)
            filter_integral = INTEGRAL_BITS'(INTEGRAL_MAX);
        else
            filter_integral = INTEGRAL_BITS'(filter_sum);
    end

    // Trial steps: 0 raises run_req, 1 is F0 where the divider takes N, from 2 on decisions
    logic        decision_edge;
    logic        window_close;
    logic        trial_fast;
    logic        sign_change;

    assign decision_edge = q.timer >= 6'd2;
    assign window_close  = q.timer == 6'(window_w) + 6'd1;
    assign trial_fast    = count_now > 6'(window_w) || (count_now == 6'(window_w) && q.tie_sign);
    assign sign_change   = q.have_decision && early != q.last_decision;
    assign wake_coarse   = q.wake_stage == WAKE_SLEW || (q.wake_stage == WAKE_SUM && !q.wake_round);
    assign wake_recover  = q.wake_stage == WAKE_SUM && !sign_change
                         && int'(q.wake_run) >= ((q.wake_round && q.wake_count != '0) ? WAKE_RECOVER_FINE : WAKE_RECOVER) - 1;

    always_comb begin
        int  released_sum;
        int  window_total;
        int  window_late;
        logic window_pass;
        logic window_lol;
        logic window_end;
        logic at_top;
        logic at_bottom;
        logic guard_top;
        logic guard_bottom;
        logic guard_hop;
        logic trial_over;
        logic keep_current;
        logic step_down;
        logic can_step;
        int  hop_total;
        int  hop_counted;
        logic hop_level;

        d             = q;
        d.timer       = (q.timer == '1) ? q.timer : q.timer + 6'd1;
        dither_on     = 1'b0;
        slew_on       = 1'b0;
        measure_on    = 1'b0;
        hop_on        = 1'b0;
        trim_done     = 1'b0;
        measure_done  = 1'b0;
        trim_done_m   = q.trim_m;
        trim_done_pol = q.trim_pol;

        window_total = int'(q.window_sum) + (early ? 1 : -1);
        window_late  = 0;
        released_sum = int'(integral) + int'(kp_applied) * KP_TO_INTEGRAL;
        window_pass  = 1'b0;
        window_lol   = 1'b0;
        window_end   = 1'b0;
        at_top       = 1'b0;
        at_bottom    = 1'b0;
        guard_top    = 1'b0;
        guard_bottom = 1'b0;
        guard_hop    = 1'b0;
        trial_over   = 1'b0;
        keep_current = 1'b0;
        step_down    = 1'b0;
        can_step     = 1'b0;
        hop_total    = 0;
        hop_counted  = 0;
        hop_level    = 1'b0;

        // Count of a search window, two edges after it closes
        if ((state == BAND || state == FINE) && q.timer == 6'(window_w) + 6'd3)
            d.last_count = count_now;

        case (state)
            RESET: begin
                if (enable && int'(q.timer) >= RESET_HOLD - 1 && gains_ready)
                    d.state = START;
            end

            START: begin
                d.cal_fail      = 1'b0;
                d.gain_measured = 1'b0;
                if (skip_search) begin
                    d.band     = cal_band;
                    d.integral = {cal_fine, cal_fraction, (FRACTION_BITS - 4)'(0)};
                    if (skip_trim) begin
                        // A start from given codes is a wake, frequency count included
                        d.state       = TRACK_HI;
                        d.run_req     = 1'b1;
                        d.timer       = 6'd1;
                        d.boost       = BOOST_FULL;
                        d.cal_pending = 1'b0;
                        d.wake_stage  = WAKE_SLEW;
                        d.wake_run    = '0;
                        d.slew_up     = '0;
                    end else begin
                        d.state       = WAKETRIM;
                        d.timer       = '0;
                        d.trim_first  = 1'b1;
                        d.trim_trials = '0;
                        d.trim_m      = wake_m;
                        d.trim_pol    = wake_pol;
                    end
                end else begin
                    d.state       = BAND;
                    d.timer       = '0;
                    d.search_bit  = 3'd4;
                    d.search_code = '0;
                    d.band        = 5'b10000;
                    d.integral    = {BAND_SEARCH_FINE, FRACTION_BITS'(0)};
                end
            end

            BAND, FINE: begin
                if (q.timer == '0)
                    d.run_req = 1'b1;
                if (q.timer == 6'd1)
                    d.divider = split(n_div);
                if (window_close)
                    d.tie_sign = early;

                if (q.timer == 6'(window_w) + 6'd3) begin
                    // Trial decided: keep the bit when the DCO is still fast
                    d.run_req = 1'b0;
                    d.timer   = '0;
                    d.divider = first_split(n_div, wake_m);
                    if (trial_fast)
                        d.search_code = q.search_code | (7'd1 << q.search_bit);

                    if (q.search_bit != '0) begin
                        d.search_bit = q.search_bit - 3'd1;
                        if (state == BAND)
                            d.band = 5'(d.search_code) | (5'd1 << (q.search_bit - 3'd1));
                        else
                            d.integral = {d.search_code | (7'd1 << (q.search_bit - 3'd1)), FRACTION_BITS'(0)};
                    end else if (state == BAND) begin
                        d.state       = FINE;
                        d.band        = 5'(d.search_code);
                        d.search_bit  = 3'd6;
                        d.search_code = '0;
                        d.integral    = {7'd64, FRACTION_BITS'(0)};
                    end else if (d.search_code == '1 || d.search_code == '0) begin
                        // Every trial fast or every one slow: the fine range misses, so we
                        // step the band toward that end, as I at a clamp would in tracking
                        at_top = d.search_code == '1;
                        if ((at_top && band == 5'd31) || (!at_top && band == 5'd0)) begin
                            d.state    = CAL_FAIL;
                            d.cal_fail = 1'b1;
                        end else begin
                            d.band        = at_top ? band + 5'd1 : band - 5'd1;
                            d.search_bit  = 3'd6;
                            d.search_code = '0;
                            d.integral    = {7'd64, FRACTION_BITS'(0)};
                        end
                    end else begin
                        // Target lies between the code and the next one up
                        d.integral = {d.search_code, 8'h80};
                        if (skip_trim) begin
                            d.state       = TRACK_HI;
                            d.boost       = BOOST_FULL;
                            d.cal_pending = 1'b0;
                        end else begin
                            d.state       = WAKETRIM;
                            d.trim_first  = 1'b1;
                            d.trim_trials = '0;
                            d.trim_m      = wake_m;
                            d.trim_pol    = wake_pol;
                        end
                    end
                end
            end

            WAKETRIM: begin
                if (q.timer == '0) begin
                    d.run_req = 1'b1;
                end
                if (q.timer == 6'd1)
                    d.divider = split(n_div);

                if (decision_edge) begin
                    d.integral      = filter_integral;
                    dither_on       = 1'b1;
                    slew_on         = 1'b1;
                    d.kp_applied    = kp_target;
                    d.prop          = early ? kp_target : 3'd0;
                    d.have_decision = 1'b1;
                    d.last_decision = early;
                    if (!q.have_decision) begin
                        d.trim_sign   = early;
                        d.trim_cycles = '0;
                    end else if (sign_change || int'(q.trim_cycles) >= TRIM_LIMIT - 1) begin
                        trial_over = 1'b1;
                    end else begin
                        d.trim_cycles = q.trim_cycles + 5'd1;
                    end
                end

                if (trial_over) begin
                    // Undo the proportional load's offset on I, stop and pick the next setting
                    d.integral = (released_sum > INTEGRAL_MAX) ? INTEGRAL_BITS'(INTEGRAL_MAX)
                                                               : INTEGRAL_BITS'(released_sum);
                    dither_on       = 1'b0;
                    slew_on         = 1'b0;
                    d.kp_applied    = '0;
                    d.prop          = '0;
                    d.run_req       = 1'b0;
                    d.timer         = '0;
                    d.have_decision = 1'b0;
                    d.trim_trials   = q.trim_trials + 4'd1;

                    // The first fb comes earlier along 2m + pol, since pol = 1 starts the ring
                    // about half a DCO cycle sooner. Early (fb came first) steps one setting down.
                    step_down = q.trim_sign;
                    can_step  = step_down ? {q.trim_m, q.trim_pol} != '0 : {q.trim_m, q.trim_pol} != '1;

                    if (!q.trim_first && q.trim_sign != q.trim_prev_sign) begin
                        // The zero lies between this setting and the last: keep the one
                        // whose decisions changed sign sooner.
                        keep_current = q.trim_cycles <= q.trim_prev_cycles;
                        trim_done     = 1'b1;
                        trim_done_m   = keep_current ? q.trim_m : q.trim_prev_m;
                        trim_done_pol = keep_current ? q.trim_pol : q.trim_prev_pol;
                    end else if (!can_step || int'(q.trim_trials) >= TRIM_TRIALS - 1) begin
                        trim_done = 1'b1;
                    end else begin
                        d.trim_first       = 1'b0;
                        d.trim_prev_sign   = q.trim_sign;
                        d.trim_prev_cycles = q.trim_cycles;
                        d.trim_prev_m      = q.trim_m;
                        d.trim_prev_pol    = q.trim_pol;
                        {d.trim_m, d.trim_pol} = step_down ? {q.trim_m, q.trim_pol} - 5'd1
                                                           : {q.trim_m, q.trim_pol} + 5'd1;
                    end

                    if (trim_done) begin
                        d.state       = TRACK_HI;
                        d.boost       = BOOST_FULL;
                        d.cal_pending = 1'b0;
                        d.divider     = first_split(n_div, trim_done_m);
                        d.pol         = trim_done_pol;
                    end else begin
                        d.divider = first_split(n_div, d.trim_m);
                        d.pol     = d.trim_pol;
                    end
                end
            end

            TRACK_HI, TRACK_LO: begin
                if (q.timer == '0)
                    d.run_req = 1'b1;
                if (q.timer == 6'd1)
                    d.divider = split(n_div);

                if (decision_edge) begin
                    d.integral      = filter_integral;
                    dither_on       = 1'b1;
                    d.kp_applied    = kp_target;
                    d.prop          = early ? kp_target : 3'd0;
                    d.have_decision = 1'b1;
                    d.last_decision = early;

                    // Wake boost
                    // The slew halves at every sign change and ends below half a unit, so
                    // the overshoot of a large residual is pulled in at a few ps a cycle
                    // instead of by KP alone. A frequency error beyond the slew would never
                    // change the sign, so the boost also ends after BOOST_CYCLES.
                    // While the wake counts its load the slew stays at a quarter of the level
                    // it crossed with or more, and in the tail at S/4 or more, so the phase
                    // stays near zero to the end of the count.
                    if (q.boost == BOOST_FULL && q.wake_stage != WAKE_SUM
                        && ((sign_change && ((9'(slew) << q.slew_up) >> q.slew_shift) < 9'(SLEW_QUARTER)
                             && q.wake_stage != WAKE_TAIL)
                            || int'(q.boost_count) >= BOOST_CYCLES - 1)) begin
                        d.wake_stage  = WAKE_OFF;
                        d.boost       = BOOST_HIGH;
                        d.boost_count = '0;
                    end else if (q.boost == BOOST_FULL) begin
                        slew_on       = 1'b1;
                        d.boost_count = q.boost_count + 6'd1;
                        if (sign_change && (q.wake_stage != WAKE_SUM || q.slew_shift < 3'd2)
                            && (q.wake_stage != WAKE_TAIL || q.slew_shift <= 3'(q.slew_up) + 3'd1))
                            d.slew_shift = q.slew_shift + 3'd1;
                        else if (wake_recover && q.slew_shift >= 3'd2)
                            d.slew_shift = q.slew_shift - 3'd1;
                        else if (wake_recover && q.slew_up != '1)
                            d.slew_up = q.slew_up + 2'd1;
                    end else if (q.boost == BOOST_HIGH) begin
                        d.boost_count = q.boost_count + 6'd1;
                        if (int'(q.boost_count) >= BOOST_CYCLES - 1)
                            d.boost = BOOST_OFF;
                    end

                    // Wake frequency count
                    // A wake can't tell a phase residual from a frequency error by its first
                    // decisions, so it does not integrate them. A slew that keeps losing
                    // doubles, and the mean load over the WAKE_COUNT cycles from the first
                    // sign change is where the DCO runs on target, whatever the phase did
                    // between, because the phase is back near zero at both ends. A wake
                    // with no frequency error sums a mean equal to I and moves nothing.
                    // The sum starts with the load that carried the phase across zero, because
                    // the phase after it is about one such step past zero, and a count
                    // without it would read that step as a frequency error.
                    if (q.wake_stage == WAKE_SUM)
                        d.wake_run = (sign_change || wake_recover) ? '0 : q.wake_run + 2'd1;
                    if (q.wake_stage == WAKE_SLEW && sign_change) begin
                        d.wake_stage = WAKE_SUM;
                        d.wake_count = 5'd1;
                        d.wake_round = 1'b0;
                        d.wake_run   = '0;
                    end else if (q.wake_stage == WAKE_SLEW && q.have_decision) begin
                        d.wake_run = q.wake_run + 2'd1;
                        if (int'(q.wake_run) >= WAKE_RUN - 1 && int'(q.slew_up) < WAKE_DOUBLINGS) begin
                            d.wake_run = '0;
                            d.slew_up  = q.slew_up + 2'd1;
                        end
                    end else if (q.wake_stage == WAKE_SUM && q.wake_count == '0) begin
                        // the second count starts at a sign change too
                        if (sign_change)
                            d.wake_count = 5'd1;
                    end else if (q.wake_stage == WAKE_SUM && !wake_round_end) begin
                        d.wake_count = q.wake_count + 5'd1;
                    end else if (q.wake_stage == WAKE_SUM && !q.wake_round) begin
                        d.integral   = wake_integral;
                        d.wake_count = '0;
                        d.wake_round = 1'b1;
                    end else if (q.wake_stage == WAKE_SUM) begin
                        // I from the mean, and the boost goes on from S/2 to close the phase
                        d.wake_stage  = WAKE_TAIL;
                        d.integral    = wake_integral;
                        d.boost       = BOOST_FULL;
                        d.boost_count = '0;
                    end

                    // Lock window, from the first sign change on. The synchronised tcr count
                    // reads zero for the first three edges after run, so a window opened on
                    // the second decision would count one edge short and fail, and we
                    // open it from the third decision on.
                    if (q.window_on || (sign_change && q.timer >= 6'd4 && !wake_coarse)) begin
                        d.window_on = 1'b1;
                        if (!q.window_on || q.window_count == '0) begin
                            d.window_sum = early ? 7'sd1 : -7'sd1;
                            d.run_length = 6'd1;
                            d.run_fail   = 1'b0;
                            d.window_tcr = count_before;
                        end else begin
                            d.window_sum = 7'(window_total);
                            d.run_length = (early == q.last_decision) ? q.run_length + 6'd1 : 6'd1;
                            if (d.run_length > 6'(run_limit))
                                d.run_fail = 1'b1;
                        end
                        d.window_count = q.window_on ? q.window_count + 5'd1 : 5'd1;
                        if (int'(d.window_count) == WINDOW / 2)
                            d.window_early = 6'(d.window_sum);

                        // The last half must balance too, within 3/4 of lock_sum. After a wake
                        // the first half still has I at its coarse value and a slew that forces
                        // alternate decisions, so a phase parked on one side would pass on the
                        // whole sum alone. Half of lock_sum cost a window on 1 % of noisy wakes.
                        if (q.window_on && int'(q.window_count) == WINDOW - 1) begin
                            window_late = window_total - int'(q.window_early);
                            window_pass = (window_total <= int'(lock_sum) && -window_total <= int'(lock_sum))
                                          && window_late <= int'(lock_sum) * 3 / 4 && -window_late <= int'(lock_sum) * 3 / 4
                                          && !d.run_fail && count_now - q.window_tcr == 6'(WINDOW);
                            window_lol     = window_total > int'(lol_sum) || -window_total > int'(lol_sum);
                            d.window_count = '0;
                            window_end     = 1'b1;
                        end
                    end

                    // The first window after a start or wake closes early on an overlong run
                    // and reopens at the next sign change. A wake that overshoots by a few
                    // noisy decisions then costs the rest of the run, not a whole window.
                    if (q.window_on && d.run_length > 6'(run_limit) && q.retry_left && !q.lock) begin
                        d.window_on    = 1'b0;
                        d.window_count = '0;
                        d.retry_left   = 1'b0;
                        window_pass    = 1'b0;
                        window_lol     = 1'b0;
                        window_end     = 1'b0;
                    end

                    // Acquisition after a noisy window: the slew acts as a large proportional
                    // path while I integrates at high gear's KI, and halves after each quiet
                    // window. KP alone is a fraction of a unit, so a frequency error of a few
                    // units would otherwise ring for a thousand cycles.
                    if (q.acquire)
                        slew_on = 1'b1;
                    if (window_end && q.acquire && window_total <= int'(lock_sum) && -window_total <= int'(lock_sum)) begin
                        if ((slew >> q.slew_shift) < SLEW_BITS'(SLEW_QUARTER))
                            d.acquire = 1'b0;
                        else
                            d.slew_shift = q.slew_shift + 3'd1;
                    end
                    if (window_lol && !q.acquire) begin
                        d.acquire    = 1'b1;
                        d.slew_shift = '0;
                        d.slew_up    = '0;
                        d.boost      = BOOST_OFF;
                        d.wake_stage = WAKE_OFF;
                    end

                    // High gear lasts until a window passes, one window after a clean
                    // capture. Shifting after any single window let a large frequency
                    // error ring between the gears, with low gear's KI too slow to pull it.
                    if (window_end && window_pass && !q.acquire && state == TRACK_HI) begin
                        if (!q.gain_measured && scale[band[4:3]] == '0) begin
                            // Gain measurement, from a quiet window with the loop on frequency
                            d.state          = MEASURE;
                            d.boost          = BOOST_OFF;
                            d.prop           = '0;
                            d.divider        = split(5'(n_div + 5'd1));
                            d.measure_cycles = '0;
                            d.measure_slow   = 1'b0;
                            d.measure_total  = '0;
                            d.measure_legs   = '0;
                            measure_on       = 1'b1;
                        end else begin
                            d.state = TRACK_LO;
                        end
                    end
                    if (window_pass && state == TRACK_LO) begin
                        d.lock = 1'b1;
                        d.lol  = 1'b0;
                    end
                    if (window_lol && state == TRACK_LO) begin
                        // Keep band and I; a few noisy windows are no reason to search again
                        d.state = TRACK_HI;
                        d.lock  = 1'b0;
                        d.lol   = 1'b1;
                    end

                    // Band step after CLAMP_CYCLES at one clamp, net of the cycles away
                    at_top    = filter_integral == INTEGRAL_BITS'(INTEGRAL_MAX);
                    at_bottom = filter_integral == '0;
                    // Counted down rather than cleared off the clamp. A target just past the
                    // end of the fine range is held by the prop path with I leaving the clamp
                    // for one KI step now and then, and that must still step the band.
                    if (at_top || at_bottom)
                        d.clamp_count = q.clamp_count + 6'd1;
                    else if (q.clamp_count != '0)
                        d.clamp_count = q.clamp_count - 6'd1;

                    // Guard band. A standby in lock then never starts with I near an end, where
                    // a wake's step could put the target past the end, and a wake from given
                    // codes near an end hops before its slew clamps.
                    guard_top    = band != 5'd31 && int'(integral[INTEGRAL_BITS-1:FRACTION_BITS]) >= FINE_UNITS - HOP_GUARD;
                    guard_bottom = band != 5'd0 && int'(integral[INTEGRAL_BITS-1:FRACTION_BITS]) < HOP_GUARD;
                    guard_hop    = (q.lock || (q.wake_stage == WAKE_SLEW && !q.have_decision))
                                 && (guard_top || guard_bottom);
                    if (guard_hop) begin
                        at_top    = guard_top;
                        at_bottom = guard_bottom;
                    end

                    if (int'(d.clamp_count) >= CLAMP_CYCLES || guard_hop) begin
                        d.clamp_count = '0;
                        d.lock        = 1'b0;
                        if ((at_top && band == 5'd31) || (at_bottom && band == 5'd0)) begin
                            d.state    = CAL_FAIL;
                            d.cal_fail = 1'b1;
                        end else begin
                            // Hop with the DCO running. I moves by the band step as last
                            // measured, and the hop window measures it again.
                            d.band      = at_top ? band + 5'd1 : band - 5'd1;
                            d.state     = HOP;
                            d.hop_up    = at_top;
                            d.held_high = state == TRACK_HI;
                            d.hop_count = '0;
                            d.hop_early = '0;
                            d.hop_tries = '0;
                            d.hop_from  = guard_hop ? integral[INTEGRAL_BITS-1:FRACTION_BITS] : at_top ? 7'(FINE_UNITS) : '0;
                            d.integral  = {hop_start(at_top, at_top ? q.step_up : q.step_down, d.hop_from), FRACTION_BITS'(0)};
                            d.kp_applied = '0;
                            d.prop      = '0;
                            dither_on   = 1'b0;
                            slew_on     = 1'b0;
                        end
                    end
                end
            end

            MEASURE: begin
                // I is held with the proportional path off, so the DCO runs MEASURE_UNITS off
                // the locked code. Each leg moves one count by one DCO cycle against the walk
                // and waits for the decision that says the walk has caught it up. The
                // decision just after the moved count still sees the phase before it, so it is
                // skipped. The fast side lengthens a count and the slow side shortens one.
                d.integral       = filter_integral;
                d.kp_applied     = '0;
                d.prop           = '0;
                dither_on        = 1'b1;
                measure_on       = 1'b1;
                d.measure_cycles = q.measure_cycles + 7'd1;
                if (q.measure_cycles == '0) begin
                    d.divider = split(n_div);
                end else if (early != q.measure_slow) begin
                    d.measure_total  = q.measure_total + q.measure_cycles + 7'd1;
                    d.measure_legs   = q.measure_legs + 4'd1;
                    d.measure_cycles = '0;
                    if (int'(d.measure_total) < MEASURE_CYCLES && int'(d.measure_legs) < MEASURE_LEGS) begin
                        d.divider = q.measure_slow ? split(5'(n_div - 5'd1)) : split(5'(n_div + 5'd1));
                    end else if (!q.measure_slow) begin
                        d.measure_slow      = 1'b1;
                        d.measure_fast      = d.measure_total;
                        d.measure_fast_legs = d.measure_legs;
                        d.measure_total     = '0;
                        d.measure_legs      = '0;
                        d.divider           = split(5'(n_div - 5'd1));
                    end else begin
                        measure_done     = 1'b1;
                        d.gain_measured  = 1'b1;
                        d.state          = TRACK_LO;
                        measure_on       = 1'b0;
                    end
                end else if (int'(q.measure_cycles) >= MEASURE_LEG_MAX) begin
                    // No catch-up: keep the old step and pull the phase in as after a wake
                    d.gain_measured = 1'b1;
                    d.state         = TRACK_HI;
                    d.boost         = BOOST_FULL;
                    measure_on      = 1'b0;
                end
            end

            HOP: begin
                // Bang-bang window with the whole HOP_SPAN as its proportional step and I held
                // at the window's base (its integer part), so the count of early decisions gives the new band's
                // code. The first decisions still see the phase from before the hop and are
                // not counted. A window whose decisions all agree moves its base and runs again.
                hop_on      = 1'b1;
                d.prop      = '0;
                d.hop_count = q.hop_count + 6'd1;
                hop_counted = int'(q.hop_count) + 1 - HOP_SKIP;
                hop_total   = int'(q.hop_early) + ((hop_counted > 0 && early) ? 1 : 0);
                d.hop_early = 6'(hop_total);
                hop_level   = hop_total == 0 || hop_total == hop_counted;
                if (hop_level && (hop_counted == HOP_CHECK || hop_counted == HOP_WINDOW)
                    && int'(q.hop_tries) < HOP_TRIES - 1) begin
                    d.hop_count = '0;
                    d.hop_early = '0;
                    d.hop_tries = q.hop_tries + 3'd1;
                    d.integral  = {hop_moved(integral[INTEGRAL_BITS-1:FRACTION_BITS], hop_total != 0), FRACTION_BITS'(0)};
                end else if (hop_counted == HOP_WINDOW) begin
                    d.integral  = INTEGRAL_BITS'((int'(integral[INTEGRAL_BITS-1:FRACTION_BITS]) << FRACTION_BITS)
                                                 + (hop_total * HOP_SPAN << FRACTION_BITS) / HOP_WINDOW);
                    if (q.hop_up)
                        d.step_up = hop_step(1'b1, d.integral[INTEGRAL_BITS-1:FRACTION_BITS], q.hop_from, q.step_up);
                    else
                        d.step_down = hop_step(1'b0, d.integral[INTEGRAL_BITS-1:FRACTION_BITS], q.hop_from, q.step_down);
                    d.state     = state_t'(q.held_high ? TRACK_HI : TRACK_LO);
                    d.boost     = BOOST_FULL;
                    // The window leaves I up to a unit or two off, which low gear's KI alone
                    // takes hundreds of cycles to walk, so the return counts its load as a wake
                    d.wake_stage = WAKE_SLEW;
                    d.wake_run   = '0;
                    d.slew_up    = '0;
                    hop_on      = 1'b0;
                    dither_on   = 1'b1;
                end
            end

            STANDBY: begin
                if (!standby && gains_ready) begin
                    if (q.cal_pending)
                        d.state = START;
                    else begin
                        // Wake with the held gear behind the boost
                        if (q.held_high)
                            d.state = TRACK_HI;
                        else
                            d.state = TRACK_LO;
                        d.run_req    = 1'b1;
                        d.timer      = 6'd1;
                        d.boost      = BOOST_FULL;
                        d.wake_stage = WAKE_SLEW;
                        d.wake_run   = '0;
                        d.slew_up    = '0;
                    end
                end
            end

            default: ;   // CAL_FAIL holds until a restart
        endcase

        // Standby, restart and enable, in rising priority. The restart after a lost
        // reference is a standby of RESTART_CYCLES, held in STANDBY over its wake.
        if (((standby && state != STANDBY) || ref_restart) && state != CAL_FAIL) begin
            d.state = STANDBY;
            if (tracking)
                d.held_high = state == TRACK_HI;
            // A hop window holds I at its base, so the wake takes the window's middle
            if (state == HOP)
                d.integral = {7'(int'(integral[INTEGRAL_BITS-1:FRACTION_BITS]) + HOP_SPAN / 2), FRACTION_BITS'(0)};
        end
        if (ref_restart)
            d.lol = 1'b1;
        if (restart) begin
            d.cal_pending = 1'b1;
            d.cal_fail    = 1'b0;
            if (standby)
                d.state = STANDBY;
            else
                d.state = START;
        end
        if (!enable) begin
            d.cal_pending = 1'b1;
            d.state       = RESET;
        end

        // Stopped states park the divider with the wake offset and release KP through the rule
        if (d.state == RESET || d.state == START || d.state == STANDBY || d.state == CAL_FAIL) begin
            d.run_req = 1'b0;
            d.timer   = (d.state == state) ? d.timer : '0;
            d.divider = first_split(n_div, wake_m);
            d.pol     = wake_pol;
            d.lock    = 1'b0;
            d.prop    = '0;
            dither_on = 1'b0;
            slew_on   = 1'b0;
            if (kp_applied != '0 && d.state != state) begin
                d.integral = (released_sum > INTEGRAL_MAX) ? INTEGRAL_BITS'(INTEGRAL_MAX)
                                                           : INTEGRAL_BITS'(released_sum);
            end
            d.kp_applied = '0;
        end

        if (d.state != state) begin
            d.have_decision = 1'b0;
            if (!(tracking && (d.state == TRACK_HI || d.state == TRACK_LO))) begin
                d.slew_shift  = '0;
                d.slew_up     = '0;
                d.boost_count = '0;
                d.acquire     = 1'b0;
                if (d.state != TRACK_HI && d.state != TRACK_LO)
                    d.wake_stage = WAKE_OFF;
            end
            if (!(tracking && (d.state == TRACK_HI || d.state == TRACK_LO))) begin
                d.window_on  = 1'b0;
                d.retry_left = 1'b1;
            end
            if (d.state == TRACK_HI && !tracking)
                d.held_high = 1'b1;
        end
    end

    // Wake slew about I, up when early (DCO fast), down when late
    logic [INTEGRAL_BITS-1:0] slew_now;
    logic [INTEGRAL_BITS+1:0] level_sum;

    logic [INTEGRAL_BITS+1:0] level_base;

    // The doublings count from the register, so a doubling acts one edge later and only the
    // halving sits on the path from the decision to the fine code
    assign slew_now   = INTEGRAL_BITS'(({3'b000, slew, (FRACTION_BITS - 2)'(0)} << q.slew_up) >> d.slew_shift);
    assign level_base = (measure_on && !d.measure_slow) ? {2'b00, d.integral} - (17'(MEASURE_UNITS) << FRACTION_BITS)
                      : measure_on ? {2'b00, d.integral} + (17'(MEASURE_UNITS) << FRACTION_BITS)
                      : (hop_on && early) ? {2'b00, d.integral} + (17'(HOP_SPAN) << FRACTION_BITS)
                      : {2'b00, d.integral};
    assign level_sum  = !slew_on ? level_base
                      : early ? level_base + {2'b00, slew_now}
                      : level_base - {2'b00, slew_now};
    assign level     = level_sum[INTEGRAL_BITS+1] ? '0
                     : level_sum[INTEGRAL_BITS] ? INTEGRAL_BITS'(INTEGRAL_MAX) : level_sum[INTEGRAL_BITS-1:0];

    // Dither carry onto the last unit
    logic [FRACTION_BITS:0] dither_sum;
    logic [7:0]             code_sum;

    assign dither_sum = {1'b0, dither} + {1'b0, level[FRACTION_BITS-1:0]};
    assign code_sum   = {1'b0, level[INTEGRAL_BITS-1:FRACTION_BITS]} + {7'd0, dither_sum[FRACTION_BITS]};

    assign dither_next = dither_on ? dither_sum[FRACTION_BITS-1:0] : '0;
    assign code_next  = !dither_on ? level[INTEGRAL_BITS-1:FRACTION_BITS]
                      : code_sum[7] ? 7'(FINE_UNITS) : code_sum[6:0];

endmodule

// Picks one of the two next states on the detector's decision. Synthesis must keep it a
// module of its own. Flattened, yosys moves these multiplexers back through the adders and
// clamps that the two next states share an input with, and early passes them again (69
// gate levels from early to a register in a generic synthesis against 9 with it kept).

/* verilator lint_off DECLFILENAME */
(* keep_hierarchy *)
module havrik_pick #(
    parameter int WIDTH = 1
) (
    input  logic             early,
    input  logic [WIDTH-1:0] if_early,
    input  logic [WIDTH-1:0] if_late,
    output logic [WIDTH-1:0] picked
);

    assign picked = early ? if_early : if_late;

endmodule
/* verilator lint_on DECLFILENAME */
