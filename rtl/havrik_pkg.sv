// Constants, types and helpers of the loop logic and its next state

package havrik_pkg;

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

    // The band trials run at the middle code less half a band step, so the band found puts
    // the fine code within half a band step of the middle
    localparam logic [6:0] BAND_SEARCH_FINE = 7'd26;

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

    // Sequencer registers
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

endpackage
