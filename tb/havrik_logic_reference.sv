// Loop logic with its next state computed in one piece from early and the registers, the
// reference of the next-state testbench (tb/havrik_next_tb.sv). Not part of the product.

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

module havrik_logic_reference (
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

    localparam int FRACTION_BITS = 8;
    localparam int INTEGRAL_BITS = 7 + FRACTION_BITS;
    localparam int INTEGRAL_MAX  = (1 << INTEGRAL_BITS) - 1;
    localparam int FINE_UNITS    = 127;

    // prop counts eighths of a fine unit and acts half the time, so one prop step moves
    // the mean load by 1/16 unit, 16 LSBs of I.
    localparam int KP_TO_INTEGRAL = 16;
    localparam int KP_FULL        = 7;

    // KP * dT <= 1.375 ps with dT = N * SCALE * 2 fs, in eighths: code * N * SCALE <= 5500
    localparam int KP_CAP = 5500;
    localparam int KI_STEP_MAX = 4095;

    // Wake slew of about 6 ps of phase a reference cycle, in 2 fs: 6 ps / 2 fs = 3000. It
    // is kept in quarter units, because at ss and N = 20 one unit moves the phase 4 ps.
    localparam int SLEW_PHASE   = 3000;
    localparam int SLEW_BITS    = 6;
    localparam int SLEW_QUARTER = 4;
    localparam int SLEW_MAX     = (1 << SLEW_BITS) - 1;

    // Wake frequency count: before the first sign change the slew doubles on every
    // WAKE_RUN equal decisions, up to WAKE_DOUBLINGS times. From the first sign change
    // the load applied is summed with I held, and the mean of the first WAKE_FIRST cycles
    // sets I, then that of the next WAKE_COUNT.
    localparam int WAKE_RUN       = 2;
    localparam int WAKE_DOUBLINGS = 3;
    // A run of WAKE_RECOVER equal decisions doubles the slew again in the coarse count,
    // one of WAKE_RECOVER_FINE in the fine count
    localparam int WAKE_RECOVER      = 2;
    localparam int WAKE_RECOVER_FINE = 4;
    localparam int WAKE_FIRST     = 8;
    localparam int WAKE_COUNT     = 16;
    localparam int WAKE_SUM_BITS  = INTEGRAL_BITS + 5;

    localparam int WINDOW       = 32;
    localparam int BOOST_CYCLES = 32;
    localparam int CLAMP_CYCLES = 32;
    localparam int RESET_HOLD   = 8;
    localparam int TRIM_LIMIT   = 24;
    localparam int TRIM_TRIALS  = 8;

    // Gain measurement: legs of one DCO cycle walked back at MEASURE_UNITS off the locked
    // code, fast and then slow, each side until it has taken MEASURE_CYCLES
    localparam int MEASURE_UNITS   = 4;
    localparam int MEASURE_CYCLES  = 20;
    localparam int MEASURE_LEGS    = 15;
    localparam int MEASURE_LEG_MAX = 63;
    // T_ref / (2 fs * MEASURE_UNITS * 2) for the 4 ns reference and the mean of two sides
    localparam int MEASURE_NUMERATOR = 250000;

    // Band hop: a bang-bang window whose whole proportional step is HOP_SPAN units, over
    // HOP_WINDOW decisions after the first HOP_SKIP. A window whose first HOP_CHECK decisions
    // all agree moves its base by HOP_MOVE at once.
    localparam int HOP_SPAN   = 32;
    localparam int HOP_WINDOW = 32;
    localparam int HOP_SKIP   = 2;
    localparam int HOP_CHECK  = 8;
    localparam int HOP_MOVE   = 24;
    localparam int HOP_TRIES  = 6;
    // Guard band: I within HOP_GUARD units of an end hops in lock and at a wake's first
    // decision. A band step is 61 to 90 units, so the new code lies well clear of the guard.
    localparam int HOP_GUARD  = 10;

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
    // The band trials run at the middle code less half a band step, so the band found puts
    // the fine code within half a band step of the middle
    localparam logic [6:0] BAND_SEARCH_FINE = 7'd26;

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

    typedef enum logic [3:0] {
        RESET    = 4'd0,
        START    = 4'd1,
        BAND     = 4'd2,
        FINE     = 4'd3,
        WAKETRIM = 4'd4,
        TRACK_HI = 4'd5,
        TRACK_LO = 4'd6,
        STANDBY  = 4'd7,
        CAL_FAIL = 4'd8,
        MEASURE  = 4'd9,
        HOP      = 4'd10
    } state_t;

    typedef enum logic [1:0] {
        BOOST_FULL,     // whole prop load until the first sign change
        BOOST_HIGH,     // high gear's KP for BOOST_CYCLES
        BOOST_OFF
    } boost_t;

    typedef enum logic [1:0] {
        WAKE_OFF,
        WAKE_SLEW,      // a wake up to its first sign change
        WAKE_SUM,       // the count of the applied load
        WAKE_TAIL       // the boost after the count, its slew kept at S/4 or more
    } wake_t;

    // Helpers

    // N = 3P + S
    function automatic logic [5:0] split(input logic [4:0] n);
        return {4'(n / 5'd3), 2'(n % 5'd3)};
    endfunction

    // First modulus after a restart. The divider ends its first count one DCO edge
    // early, so one cycle is added back and m can move fb either way.
    function automatic logic [5:0] first_split(input logic [4:0] n, input logic [3:0] m);
        return split(5'(6'(n) + 6'd1 - 6'(m)));
    endfunction

    function automatic logic [FINE_UNITS-1:0] thermometer(input logic [6:0] code);
        for (int k = 0; k < FINE_UNITS; k++)
            thermometer[k] = (k < int'(code));
    endfunction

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

    // Base of the first hop window: the new band's code as the last band step gives it from
    // the code left, less half the window's span
    function automatic logic [6:0] hop_start(input logic up, input logic [6:0] step, input logic [6:0] from);
        int guess = up ? int'(from) - int'(step) : int'(from) + int'(step);
        guess = guess - HOP_SPAN / 2;
        return 7'((guess < 0) ? 0 : (guess > FINE_UNITS - HOP_SPAN) ? FINE_UNITS - HOP_SPAN : guess);
    endfunction

    function automatic logic [6:0] hop_moved(input logic [6:0] base, input logic up);
        int moved = up ? int'(base) + HOP_MOVE : int'(base) - HOP_MOVE;
        return 7'((moved < 0) ? 0 : (moved > FINE_UNITS - HOP_SPAN) ? FINE_UNITS - HOP_SPAN : moved);
    endfunction

    // Band step in fine units from the code left (127 or 0 at a clamp) to the code found
    function automatic logic [6:0] hop_step(input logic up, input logic [6:0] found, input logic [6:0] from,
                                            input logic [6:0] old);
        int step = up ? int'(from) - int'(found) : int'(found) - int'(from);
        return (step <= 0) ? old : 7'(step);
    endfunction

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
    typedef struct packed {
        state_t                   state;
        logic [5:0]               timer;
        logic                     run_req;
        logic [4:0]               band;
        logic [INTEGRAL_BITS-1:0] integral;
        logic [2:0]               kp_applied;
        logic [2:0]               prop;
        logic                     pol;
        logic [5:0]               divider;
        logic                     lock;
        logic                     lol;
        logic                     cal_fail;
        logic                     cal_pending;
        logic                     held_high;
        boost_t                   boost;
        logic [5:0]               boost_count;
        logic [2:0]               slew_shift;
        logic                     acquire;
        logic                     retry_left;
        logic                     have_decision;
        logic                     last_decision;
        logic                     window_on;
        logic [4:0]               window_count;
        logic signed [6:0]        window_sum;
        logic signed [5:0]        window_early;
        logic [5:0]               run_length;
        logic                     run_fail;
        logic [5:0]               window_tcr;
        logic [5:0]               clamp_count;
        logic [2:0]               search_bit;
        logic [6:0]               search_code;
        logic                     tie_sign;
        logic [5:0]               last_count;
        logic [3:0]               trim_m;
        logic                     trim_pol;
        logic                     trim_sign;
        logic [4:0]               trim_cycles;
        logic                     trim_first;
        logic                     trim_prev_sign;
        logic [4:0]               trim_prev_cycles;
        logic [3:0]               trim_prev_m;
        logic                     trim_prev_pol;
        logic [3:0]               trim_trials;
        logic                     gain_measured;
        logic [6:0]               measure_cycles;
        logic                     measure_slow;
        logic [6:0]               measure_total;
        logic [3:0]               measure_legs;
        logic [6:0]               measure_fast;
        logic [3:0]               measure_fast_legs;
        logic [6:0]               step_up;
        logic [6:0]               step_down;
        logic                     hop_up;
        logic [5:0]               hop_count;
        logic [5:0]               hop_early;
        logic [2:0]               hop_tries;
        logic [6:0]               hop_from;
        wake_t                    wake_stage;
        logic [4:0]               wake_count;
        logic                     wake_round;
        logic [1:0]               wake_run;
        logic [1:0]               slew_up;
    } sequencer_t;

    sequencer_t q;
    sequencer_t d;

    // Named copies of three fields, which the model and its tests reach through the hierarchy
    state_t                   state;
    logic [INTEGRAL_BITS-1:0] integral;
    logic [2:0]               kp_applied;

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
    logic [WAKE_SUM_BITS-1:0] wake_sum;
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
    logic [INTEGRAL_BITS-1:0] level;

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
    logic [6:0]             code_next;

    assign dither_sum = {1'b0, dither} + {1'b0, level[FRACTION_BITS-1:0]};
    assign code_sum   = {1'b0, level[INTEGRAL_BITS-1:FRACTION_BITS]} + {7'd0, dither_sum[FRACTION_BITS]};
    // Load in use, prop in LSBs of I, for the wake count. The level is registered on its
    // own, so the count's adders stay off the path from the decision to the fine code.
    logic [INTEGRAL_BITS-1:0] last_level;
    logic [INTEGRAL_BITS:0]   wake_last;

    assign wake_last = {1'b0, last_level} + ((INTEGRAL_BITS + 1)'(q.prop) << (FRACTION_BITS - 3));

    assign code_next  = !dither_on ? level[INTEGRAL_BITS-1:FRACTION_BITS]
                      : code_sum[7] ? 7'(FINE_UNITS) : code_sum[6:0];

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
            dither <= dither_on ? dither_sum[FRACTION_BITS-1:0] : '0;
            fine   <= thermometer(code_next);
        end
    end

endmodule
