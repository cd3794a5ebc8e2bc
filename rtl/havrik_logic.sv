// Loop logic of the Havrik PLL: start-up sequencer, band and fine search, wake trim,
// PI bang-bang filter, lock detector, standby and the register block.
// Everything runs on the falling edge of ref_clk, half a period after each BBPD decision,
// so the codes and divider counts only move on a reference edge. After reset we search
// the band and the fine code by counting tcr edges over W reference cycles from a
// restart and trim the wake offset (m, pol). Tracking starts with a slew of the fine
// code that halves at each sign change and runs in high gear until a quiet window. We
// then measure the phase step of one fine unit with the DCO running, and flag lock after
// a quiet window in low gear. A wake from standby or from given codes counts the load
// it applies and sets I from the mean, so it takes up a frequency error in a few counts.
// I at a clamp hops the band without stopping the DCO. A detector clocked by tcr clears
// lock when the reference stops, and the loop restarts through a short standby once it
// returns.

module havrik_logic (
    input  logic         ref_clk,
    input  logic         rst_n,
    input  logic         early,
    input  logic         tcr,
    input  logic         reg_we,
    input  logic [3:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    output logic [15:0]  reg_rdata,
    output logic [4:0]   band,
    output logic [126:0] fine,
    output logic [2:0]   prop,
    output logic         pol,
    output logic [3:0]   p,
    output logic [1:0]   s,
    output logic         run_req,
    output logic         lock,
    output logic         lol,
    output logic         cal_fail
);

    import havrik_pkg::*;

    // Missing reference: tcr edges without a change of the reference's toggle, and the
    // reference cycles of the restart's stop. In tracking every tcr edge sees one change,
    // and a frequency error only now and then slips an edge past one, so the count stays
    // at 0 or 1 there. 4 leaves room for that and still flags within 30 ns. The stop is
    // longer than the 12 ns the restart bench runs as its shortest standby.
    localparam int QUIET_EDGES    = 4;
    localparam int RESTART_CYCLES = 4;

    // Register reset values
    localparam logic [4:0] N_RESET         = 5'd25;
    // KP counts eighths of a fine unit rather than picoseconds. The detector's timing noise
    // grows with the fine unit from corner to corner, and a bang-bang loop's bandwidth goes
    // as KP over that noise, so a KP in units holds the bandwidth about level.
    localparam logic [7:0] KP_HI_RESET     = 8'd2;     // 1/4 unit
    localparam logic [7:0] KI_HI_RESET     = 8'd52;    // 0.203 ps
    localparam logic [7:0] KP_LO_RESET     = 8'd2;     // 1/4 unit
    localparam logic [7:0] KI_LO_RESET     = 8'd13;    // 0.051 ps
    localparam logic [4:0] W_RESET         = 5'd16;
    localparam logic [4:0] LOCK_SUM_RESET  = 5'd12;
    localparam logic [4:0] LOL_SUM_RESET   = 5'd31;
    localparam logic [4:0] RUN_LIMIT_RESET = 5'd16;
    // The first count after a restart runs N + 1 - m, so m = 0 with pol = 1 lands the
    // first fb within 40 ps of the reference at typical for every N.
    localparam logic [3:0] M_RESET         = 4'd0;
    localparam logic       POL_RESET       = 1'b1;
    localparam logic [4:0] CAL_BAND_RESET  = 5'd16;
    localparam logic [6:0] CAL_FINE_RESET  = 7'd64;
    // 80 fs of period per fine unit, within a factor of 2.5 of every corner's step, used
    // until the logic has measured its own
    localparam logic [7:0] SCALE_RESET     = 8'd40;
    // A band switch is about 0.6 of the fine array, until a hop has measured it
    localparam logic [6:0] BAND_STEP_RESET = 7'd76;

    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [3:0] ADDR_GEAR_HI = 4'd1;
    localparam logic [3:0] ADDR_GEAR_LO = 4'd2;
    localparam logic [3:0] ADDR_SEARCH  = 4'd3;
    localparam logic [3:0] ADDR_LOCK    = 4'd4;
    localparam logic [3:0] ADDR_WAKE    = 4'd5;
    localparam logic [3:0] ADDR_STATUS  = 4'd6;
    localparam logic [3:0] ADDR_COUNT   = 4'd7;
    localparam logic [3:0] ADDR_CAL     = 4'd8;
    localparam logic [3:0] ADDR_SCALE_A = 4'd9;
    localparam logic [3:0] ADDR_SCALE_B = 4'd10;
    localparam logic [3:0] ADDR_MEASURED = 4'd11;
    localparam logic [3:0] ADDR_STEPS    = 4'd12;

    // Helpers

    function automatic logic [5:0] gray_to_binary(input logic [5:0] gray);
        for (int k = 5; k >= 0; k--)
            gray_to_binary[k] = ^(gray >> k);
    endfunction

    // KP in eighths of a fine unit, at most KP_FULL, lowered until KP x dT <= 1.375 ps but
    // never below one eighth. product = N * SCALE, the phase step of one unit in 2 fs.
    function automatic logic [2:0] kp_code(input logic [7:0] kp, input logic [12:0] product);
        logic [2:0] code = (kp == '0) ? 3'd0 : 3'd1;
        for (int k = 2; k <= KP_FULL; k++)
            if (int'(kp) >= k && k * int'(product) <= KP_CAP)
                code = 3'(k);
        return code;
    endfunction

    // Gains at the reset values of N, SCALE and the gear registers
    localparam int          PRODUCT_RESET_INT = int'(N_RESET) * int'(SCALE_RESET);
    localparam logic [12:0] PRODUCT_RESET     = 13'(PRODUCT_RESET_INT);
    localparam logic [2:0]  KP_HI_CODE_RESET  = kp_code(KP_HI_RESET, PRODUCT_RESET);
    localparam logic [2:0]  KP_LO_CODE_RESET  = kp_code(KP_LO_RESET, PRODUCT_RESET);
    localparam logic [11:0] KI_HI_STEP_RESET  = 12'((int'(KI_HI_RESET) * 1000 + PRODUCT_RESET_INT) / (2 * PRODUCT_RESET_INT));
    localparam logic [11:0] KI_LO_STEP_RESET  = 12'((int'(KI_LO_RESET) * 1000 + PRODUCT_RESET_INT) / (2 * PRODUCT_RESET_INT));
    localparam logic [SLEW_BITS-1:0] SLEW_RESET = SLEW_BITS'((SLEW_QUARTER * SLEW_PHASE + PRODUCT_RESET_INT / 2) / PRODUCT_RESET_INT);

    // Registers

    logic [4:0] n_div;
    logic       enable;
    logic       standby;
    logic       skip_search;
    logic       skip_trim;
    logic [7:0] kp_hi;
    logic [7:0] ki_hi;
    logic [7:0] kp_lo;
    logic [7:0] ki_lo;
    logic [4:0] window_w;
    logic [4:0] lock_sum;
    logic [4:0] lol_sum;
    logic [4:0] run_limit;
    logic [3:0] wake_m;
    logic       wake_pol;
    logic [4:0] cal_band;
    logic [6:0] cal_fine;
    logic [3:0] cal_fraction;
    logic [7:0] scale [4];
    logic [7:0] scale_measured;
    logic       restart;

    // Sequencer registers, with q the present and d the next value
    sequencer_t q;
    sequencer_t d;

    // Named copies of three fields, which the model and its tests reach through the hierarchy.
    // The logic itself reads only part of them.
    state_t                   state;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [INTEGRAL_BITS-1:0] integral;
    logic [2:0]               kp_applied;
    /* verilator lint_on UNUSEDSIGNAL */

    assign state      = q.state;
    assign integral   = q.integral;
    assign kp_applied = q.kp_applied;

    // Set in the tcr domain when the reference stops
    logic ref_lost;

    assign run_req  = q.run_req;
    assign band     = q.band;
    assign prop     = q.prop;
    assign pol      = q.pol;
    assign {p, s}   = q.divider;
    assign lock     = q.lock && !ref_lost;
    assign lol      = q.lol || ref_lost;
    assign cal_fail = q.cal_fail;

    logic [FRACTION_BITS-1:0] dither;

    // Wake trim result, written to WAKE
    logic       trim_done;
    logic [3:0] trim_done_m;
    logic       trim_done_pol;

    // Register port

    logic write_ctrl;
    logic ctrl_restart;

    assign write_ctrl = reg_we && reg_addr == ADDR_CTRL;

    // A new N or a rising enable restarts calibration on the next edge
    assign ctrl_restart = write_ctrl && (reg_wdata[4:0] != n_div || (reg_wdata[5] && !enable));

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            n_div       <= N_RESET;
            enable      <= 1'b1;
            standby     <= 1'b0;
            skip_search <= 1'b0;
            skip_trim   <= 1'b0;
            kp_hi       <= KP_HI_RESET;
            ki_hi       <= KI_HI_RESET;
            kp_lo       <= KP_LO_RESET;
            ki_lo       <= KI_LO_RESET;
            window_w    <= W_RESET;
            lock_sum    <= LOCK_SUM_RESET;
            lol_sum     <= LOL_SUM_RESET;
            run_limit   <= RUN_LIMIT_RESET;
            wake_m      <= M_RESET;
            wake_pol    <= POL_RESET;
            cal_band    <= CAL_BAND_RESET;
            cal_fine    <= CAL_FINE_RESET;
            cal_fraction <= '0;
            for (int g = 0; g < 4; g++)
                scale[g] <= '0;
            restart     <= 1'b0;
        end else begin
            restart <= ctrl_restart;

            // The trim's result lands unless the port writes WAKE on the same edge
            if (trim_done) begin
                wake_m   <= trim_done_m;
                wake_pol <= trim_done_pol;
            end

            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        n_div       <= reg_wdata[4:0];
                        enable      <= reg_wdata[5];
                        standby     <= reg_wdata[6];
                        skip_search <= reg_wdata[7];
                        skip_trim   <= reg_wdata[8];
                    end
                    ADDR_GEAR_HI: {ki_hi, kp_hi} <= reg_wdata;
                    ADDR_GEAR_LO: {ki_lo, kp_lo} <= reg_wdata;
                    ADDR_SEARCH:  window_w <= reg_wdata[4:0];
                    ADDR_LOCK:    {run_limit, lol_sum, lock_sum} <= reg_wdata[14:0];
                    ADDR_WAKE:    {wake_pol, wake_m} <= reg_wdata[4:0];
                    ADDR_CAL:     {cal_fraction, cal_fine, cal_band} <= reg_wdata;
                    ADDR_SCALE_A: {scale[1], scale[0]} <= reg_wdata;
                    ADDR_SCALE_B: {scale[3], scale[2]} <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    logic high_gear;

    assign high_gear = (state == TRACK_LO) ? 1'b0 : (state == TRACK_HI) ? 1'b1 : q.held_high;

    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            ADDR_CTRL:    reg_rdata = {7'd0, skip_trim, skip_search, standby, enable, n_div};
            ADDR_GEAR_HI: reg_rdata = {ki_hi, kp_hi};
            ADDR_GEAR_LO: reg_rdata = {ki_lo, kp_lo};
            ADDR_SEARCH:  reg_rdata = {11'd0, window_w};
            ADDR_LOCK:    reg_rdata = {1'b0, run_limit, lol_sum, lock_sum};
            ADDR_WAKE:    reg_rdata = {11'd0, wake_pol, wake_m};
            ADDR_STATUS:  reg_rdata = {2'd0, ref_lost, band, high_gear, cal_fail, lol, lock, state};
            ADDR_COUNT:   reg_rdata = {10'd0, q.last_count};
            ADDR_CAL:     reg_rdata = {integral[FRACTION_BITS-1 -: 4], integral[INTEGRAL_BITS-1:FRACTION_BITS], band};
            ADDR_SCALE_A: reg_rdata = {scale[1], scale[0]};
            ADDR_SCALE_B: reg_rdata = {scale[3], scale[2]};
            ADDR_MEASURED: reg_rdata = {8'd0, scale_measured};
            ADDR_STEPS:    reg_rdata = {1'b0, q.step_down, 1'b0, q.step_up};
            default: ;
        endcase
    end

    // Gains in codes
    // KP's code is registered from N * SCALE, so a new band group, N or gear register
    // reaches prop one edge later, where the KP rule takes it up like any other KP change.
    logic [12:0] product;
    logic [7:0]  scale_used;
    logic        measure_done;
    logic [2:0]  kp_hi_code;
    logic [2:0]  kp_lo_code;
    logic [11:0] ki_hi_step;
    logic [11:0] ki_lo_step;
    logic [SLEW_BITS-1:0] slew;

    // A SCALE register of zero takes the measured step
    assign scale_used = (scale[band[4:3]] != '0) ? scale[band[4:3]] : scale_measured;
    assign product    = 13'(n_div) * 13'(scale_used);

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            kp_hi_code <= KP_HI_CODE_RESET;
            kp_lo_code <= KP_LO_CODE_RESET;
        end else begin
            kp_hi_code <= kp_code(kp_hi, product);
            kp_lo_code <= kp_code(kp_lo, product);
        end
    end

    // Gain arithmetic
    // KI's step and the wake slew divide by N * SCALE, and the measured SCALE divides two
    // products. Each is needed once per calibration or register write, so one restoring
    // divider takes them in turn, a quotient bit a cycle. The gains are redone whenever N,
    // SCALE or a gear register differs from the values they were computed from, and take
    // effect as each division ends, within GAIN_CYCLES edges. A finished measurement goes
    // first, because its SCALE changes the product. In lock no input changes and the
    // divider's registers hold.
    typedef enum logic [2:0] {
        JOB_IDLE,
        JOB_SCALE_TERMS,    // products of the measurement's legs and walks
        JOB_SCALE_RATIO,    // numerator and divisor of its SCALE
        JOB_KI_HI,
        JOB_KI_LO,
        JOB_SLEW,
        JOB_SCALE
    } job_t;

    job_t        job;
    logic        divide_busy;
    logic [3:0]  divide_count;
    logic [23:0] remainder;
    logic [29:0] dividend;
    logic [23:0] divisor;
    logic [11:0] quotient;
    logic        overflow;
    logic        scale_request;
    logic [12:0] gains_product;
    logic [7:0]  gains_ki_hi;
    logic [7:0]  gains_ki_lo;
    logic [11:0] legs_terms;
    logic [9:0]  n_squared;
    logic [13:0] walks;

    logic        gains_stale;
    logic        gains_ready;
    logic [12:0] product_safe;
    logic [6:0]  fast_walk;
    logic [6:0]  slow_walk;
    logic [24:0] remainder_shifted;
    logic [23:0] remainder_next;
    logic        quotient_bit;

    // The next division, loaded when the divider is free
    logic        load;
    job_t        load_job;
    logic [29:0] load_numerator;
    logic [23:0] load_divisor;
    logic [3:0]  load_bits;
    logic [29:0] load_high;

    assign gains_stale  = product != gains_product || ki_hi != gains_ki_hi || ki_lo != gains_ki_lo;
    // A start or a wake waits for the gains, so a SCALE or gear written in standby is in use
    // from the first decision
    assign gains_ready  = job == JOB_IDLE && !scale_request && !gains_stale;
    assign product_safe = (product == '0) ? 13'd1 : product;

    // The slow side's walk and legs stay in the sequencer until the next measurement
    assign fast_walk = (q.measure_fast > 7'd1) ? q.measure_fast - 7'd1 : 7'd1;
    assign slow_walk = (q.measure_total > 7'd2) ? q.measure_total - 7'd2 : 7'd1;

    assign remainder_shifted = {remainder, dividend[29]};
    assign quotient_bit      = remainder_shifted >= {1'b0, divisor};
    assign remainder_next    = quotient_bit ? 24'(remainder_shifted - {1'b0, divisor}) : remainder_shifted[23:0];

    // Each job divides only as many quotient bits as its result holds. A quotient that
    // needs more is flagged as overflow and saturated.
    always_comb begin
        load           = 1'b0;
        load_job       = JOB_IDLE;
        load_numerator = '0;
        load_divisor   = '0;
        load_bits      = 4'd12;
        if (!divide_busy) begin
            case (job)
                JOB_IDLE: begin
                    load           = !scale_request && gains_stale;
                    load_job       = JOB_KI_HI;
                    load_numerator = 30'(ki_hi) * 30'd1000 + 30'(product_safe);
                    load_divisor   = 24'(product_safe) << 1;
                end
                JOB_SCALE_RATIO: begin
                    load           = 1'b1;
                    load_job       = JOB_SCALE;
                    load_numerator = dividend + 30'(divisor >> 1);
                    load_divisor   = divisor;
                    load_bits      = 4'd8;
                end
                JOB_KI_HI: begin
                    load           = 1'b1;
                    load_job       = JOB_KI_LO;
                    load_numerator = 30'(gains_ki_lo) * 30'd1000 + 30'(divisor >> 1);
                    load_divisor   = divisor;
                end
                JOB_KI_LO: begin
                    load           = 1'b1;
                    load_job       = JOB_SLEW;
                    load_numerator = 30'(SLEW_QUARTER * SLEW_PHASE) + 30'(divisor >> 2);
                    load_divisor   = divisor >> 1;
                    load_bits      = 4'(SLEW_BITS);
                end
                default: ;
            endcase
        end
    end

    assign load_high = load_numerator >> load_bits;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            job            <= JOB_IDLE;
            divide_busy    <= 1'b0;
            divide_count   <= '0;
            remainder      <= '0;
            dividend       <= '0;
            divisor        <= '0;
            quotient       <= '0;
            overflow       <= 1'b0;
            scale_request  <= 1'b0;
            scale_measured <= SCALE_RESET;
            gains_product  <= PRODUCT_RESET;
            gains_ki_hi    <= KI_HI_RESET;
            gains_ki_lo    <= KI_LO_RESET;
            ki_hi_step     <= KI_HI_STEP_RESET;
            ki_lo_step     <= KI_LO_STEP_RESET;
            slew           <= SLEW_RESET;
            legs_terms     <= '0;
            n_squared      <= '0;
            walks          <= '0;
        end else begin
            if (measure_done)
                scale_request <= 1'b1;

            // Inputs that move during the gains' divisions start them again
            if (gains_stale && (job == JOB_KI_HI || job == JOB_KI_LO || job == JOB_SLEW)) begin
                job         <= JOB_IDLE;
                divide_busy <= 1'b0;
            end else if (divide_busy) begin
                remainder <= remainder_next;
                dividend  <= dividend << 1;
                quotient  <= {quotient[10:0], quotient_bit};
                if (divide_count != '0)
                    divide_count <= divide_count - 4'd1;
                else
                    divide_busy <= 1'b0;
            end else begin
                case (job)
                    JOB_IDLE: begin
                        if (scale_request) begin
                            scale_request <= 1'b0;
                            legs_terms    <= 12'(q.measure_fast_legs) * 12'(slow_walk)
                                           + 12'(q.measure_legs) * 12'(fast_walk);
                            n_squared     <= 10'(n_div) * 10'(n_div);
                            walks         <= 14'(fast_walk) * 14'(slow_walk);
                            job           <= JOB_SCALE_TERMS;
                        end else if (gains_stale) begin
                            gains_product <= product;
                            gains_ki_hi   <= ki_hi;
                            gains_ki_lo   <= ki_lo;
                        end
                    end
                    // SCALE from a gain measurement. Each side walks legs of one DCO period
                    // T = T_ref / N at MEASURE_UNITS * N * dT a cycle, so T / (MEASURE_UNITS * N * dT)
                    // is (fast - 1) / fast_legs on the fast side and (slow - 2) / slow_legs on
                    // the slow one, and we take the mean of the two rates. A frequency error
                    // left in I adds to one side and takes from the other.
                    JOB_SCALE_TERMS: begin
                        divisor  <= 24'(n_squared) * 24'(walks);
                        dividend <= 30'(MEASURE_NUMERATOR) * 30'(legs_terms);
                        job      <= JOB_SCALE_RATIO;
                    end
                    JOB_KI_HI:
                        ki_hi_step <= overflow ? 12'(KI_STEP_MAX) : quotient;
                    JOB_KI_LO:
                        ki_lo_step <= overflow ? 12'(KI_STEP_MAX) : quotient;
                    JOB_SLEW:
                        slew <= overflow ? SLEW_BITS'(SLEW_MAX)
                              : (quotient[SLEW_BITS-1:0] < SLEW_BITS'(SLEW_QUARTER)) ? SLEW_BITS'(SLEW_QUARTER)
                              : quotient[SLEW_BITS-1:0];
                    JOB_SCALE:
                        scale_measured <= overflow ? 8'd255 : (quotient[7:0] == '0) ? 8'd1 : quotient[7:0];
                    default: ;
                endcase

                if (load) begin
                    job          <= load_job;
                    divide_busy  <= 1'b1;
                    divide_count <= load_bits - 4'd1;
                    remainder    <= 24'(load_high);
                    dividend     <= load_numerator << (5'd30 - 5'(load_bits));
                    divisor      <= load_divisor;
                    quotient     <= '0;
                    overflow     <= load_high >= 30'(load_divisor);
                end else if (job == JOB_SLEW || job == JOB_SCALE) begin
                    job <= JOB_IDLE;
                end
            end
        end
    end

    // tcr count
    // The counter runs on tcr and is cleared while run_req is low, when the divider is
    // parked and tcr can't move. It crosses to ref_clk Gray-coded through two flops.
    logic [5:0] tcr_count;
    logic [5:0] tcr_gray;
    logic [5:0] gray_meta;
    logic [5:0] gray_sync;
    logic [5:0] count_now;

    always_ff @(posedge tcr or negedge run_req) begin
        if (!run_req) begin
            tcr_count <= '0;
            tcr_gray  <= '0;
        end else begin
            tcr_count <= tcr_count + 6'd1;
            tcr_gray  <= (tcr_count + 6'd1) ^ ((tcr_count + 6'd1) >> 1);
        end
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= tcr_gray;
            gray_sync <= gray_meta;
        end
    end

    assign count_now = gray_to_binary(gray_sync);

    // Count one edge back, so a window's tcr edges cover exactly its 32 decisions
    logic [5:0] count_before;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            count_before <= '0;
        else
            count_before <= count_now;
    end

    // Missing reference
    // The detector is armed with run_req except in the band trials. Those can run the DCO
    // at half the target's rate, where a toggle sampled by tcr aliases and reads as
    // stopped (ss, band 16 at fine 26 gives 378 ps against 190 ps at N = 21).
    logic       ref_toggle;
    logic       watch;
    logic [2:0] toggle_sync;
    logic [2:0] quiet_count;
    logic       lost_meta;
    logic       lost_sync;
    logic       lost_seen;
    logic [2:0] restart_count;
    logic       ref_restart;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_toggle    <= 1'b0;
            watch         <= 1'b0;
            lost_meta     <= 1'b0;
            lost_sync     <= 1'b0;
            lost_seen     <= 1'b0;
            restart_count <= '0;
        end else begin
            ref_toggle <= !ref_toggle;
            watch      <= d.run_req && d.state != BAND;
            lost_meta  <= ref_lost;
            lost_sync  <= lost_meta;
            lost_seen  <= lost_sync;

            // Only the rising edge restarts, because the flag reaches this domain two
            // edges late and is still high here after the restart has stopped the DCO
            if (lost_sync && !lost_seen)
                restart_count <= 3'(RESTART_CYCLES);
            else if (restart_count != '0)
                restart_count <= restart_count - 3'd1;
        end
    end

    assign ref_restart = restart_count != '0;

    // Two synchroniser flops and the value seen before. They reset with the last two
    // apart, so the first edges after arming read as changes. ref_lost holds until the
    // restart drops watch, which keeps lock low until the sequencer has cleared its own.
    always_ff @(posedge tcr or negedge watch) begin
        if (!watch) begin
            toggle_sync <= 3'b010;
            quiet_count <= '0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            if (toggle_sync[2] != toggle_sync[1])
                quiet_count <= '0;
            else if (int'(quiet_count) < QUIET_EDGES)
                quiet_count <= quiet_count + 3'd1;
            if (toggle_sync[2] == toggle_sync[1] && int'(quiet_count) >= QUIET_EDGES - 1)
                ref_lost <= 1'b1;
        end
    end

    // Load summed by the wake count
    logic [WAKE_SUM_BITS-1:0] wake_sum;

    // Next state
    // The decision arrives half a period before the falling edge, long after every register,
    // so the next state is computed for both decisions and early picks one result at the
    // registers' inputs. The _early results are those for an early decision, _late for late.
    sequencer_t               d_early, d_late;
    logic                     trim_done_early, trim_done_late;
    logic [3:0]               trim_done_m_early, trim_done_m_late;
    logic                     trim_done_pol_early, trim_done_pol_late;
    logic                     measure_done_early, measure_done_late;
    logic [INTEGRAL_BITS-1:0] level_early, level_late;
    logic [FRACTION_BITS-1:0] dither_next_early, dither_next_late;
    logic [6:0]               code_next_early, code_next_late;

    logic [INTEGRAL_BITS-1:0] level;
    logic [FRACTION_BITS-1:0] dither_next;
    logic [6:0]               code_next;

    havrik_next next_early (
        .early(1'b1), .d(d_early), .trim_done(trim_done_early), .trim_done_m(trim_done_m_early),
        .trim_done_pol(trim_done_pol_early), .measure_done(measure_done_early), .level(level_early),
        .dither_next(dither_next_early), .code_next(code_next_early), .*);

    havrik_next next_late (
        .early(1'b0), .d(d_late), .trim_done(trim_done_late), .trim_done_m(trim_done_m_late),
        .trim_done_pol(trim_done_pol_late), .measure_done(measure_done_late), .level(level_late),
        .dither_next(dither_next_late), .code_next(code_next_late), .*);

    havrik_pick #(.WIDTH($bits(sequencer_t) + 7 + INTEGRAL_BITS + FRACTION_BITS + 7)) pick (
        .early,
        .if_early({d_early, trim_done_early, trim_done_m_early, trim_done_pol_early, measure_done_early,
                   level_early, dither_next_early, code_next_early}),
        .if_late({d_late, trim_done_late, trim_done_m_late, trim_done_pol_late, measure_done_late,
                  level_late, dither_next_late, code_next_late}),
        .picked({d, trim_done, trim_done_m, trim_done_pol, measure_done, level, dither_next, code_next}));

    // Load in use, prop in LSBs of I, for the wake count. The level is registered on its
    // own, so the count's adders stay off the path from the decision to the fine code.
    logic [INTEGRAL_BITS-1:0] last_level;
    logic [INTEGRAL_BITS:0]   wake_last;

    assign wake_last = {1'b0, last_level} + ((INTEGRAL_BITS + 1)'(q.prop) << (FRACTION_BITS - 3));

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            q               <= '0;
            q.state         <= RESET;
            q.band          <= CAL_BAND_RESET;
            q.integral      <= {CAL_FINE_RESET, FRACTION_BITS'(0)};
            q.pol           <= POL_RESET;
            q.divider       <= first_split(N_RESET, M_RESET);
            q.cal_pending   <= 1'b1;
            q.held_high     <= 1'b1;
            q.boost         <= BOOST_OFF;
            q.retry_left    <= 1'b1;
            q.trim_m        <= M_RESET;
            q.trim_pol      <= POL_RESET;
            q.trim_first    <= 1'b1;
            q.trim_prev_m   <= M_RESET;
            q.trim_prev_pol <= POL_RESET;
            q.step_up       <= BAND_STEP_RESET;
            q.step_down     <= BAND_STEP_RESET;
            dither          <= '0;
            fine            <= thermometer(CAL_FINE_RESET);
            wake_sum        <= '0;
            last_level      <= '0;
        end else begin
            q          <= d;
            last_level <= level;
            if (d.wake_stage != WAKE_SUM || d.wake_count == '0)
                wake_sum <= '0;
            else if (q.wake_stage != WAKE_SUM || q.wake_count == '0)
                wake_sum <= WAKE_SUM_BITS'(wake_last);
            else
                wake_sum <= wake_sum + WAKE_SUM_BITS'(wake_last);
            dither <= dither_next;
            fine   <= thermometer(code_next);
        end
    end

endmodule
