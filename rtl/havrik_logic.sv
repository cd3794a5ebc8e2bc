// Loop logic of the Havrik PLL, with the wake sequence and the PI bang-bang filter.
// Every register acts on the falling edge of ref_clk, half a period after the BBPD
// decision, so the codes and divider counts only move on a reference edge. Reset loads the
// preset codes and a short first count (N - m), and after release we request run, return
// the divider to N and start the filter on the first valid decision. The filter steps the
// integral code by KI, drives the proportional loads from the decision, shifts to low gear
// after BOOST updates and dithers the integral fraction onto the last fine unit.

module havrik_logic #(
    parameter int KP_HI = 2,    // half fine units
    parameter int KP_LO = 1,
    parameter int KI_HI = 32,   // 1/256 fine units
    parameter int KI_LO = 8,
    parameter int BOOST = 32    // updates in high gear
) (
    input  logic         ref_clk,
    input  logic         rst_n,
    input  logic         early,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic         tcr,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [4:0]   n_div,
    input  logic [4:0]   preset_band,
    input  logic [6:0]   preset_fine,
    input  logic         preset_pol,
    input  logic [3:0]   wake_m,
    output logic [4:0]   band,
    output logic [126:0] fine,
    output logic [2:0]   prop,
    output logic         pol,
    output logic [3:0]   p,
    output logic [1:0]   s,
    output logic         run_req
);

    localparam int FRACTION_BITS = 8;
    localparam int INTEGRAL_BITS = 7 + FRACTION_BITS;
    localparam int INTEGRAL_MAX  = (1 << INTEGRAL_BITS) - 1;
    localparam int FINE_UNITS    = 127;

    // One half unit of KP is a quarter unit of mean load
    localparam int KP_TO_INTEGRAL = 1 << (FRACTION_BITS - 2);

    localparam int BOOST_BITS = $clog2(BOOST + 1);

    typedef enum logic [1:0] {
        LOAD,       // reset held or being released
        START,      // run requested, waiting for R0
        FIRST,      // first period after the restart
        TRACK
    } state_t;

    state_t state;

    logic [INTEGRAL_BITS-1:0]   integral;
    logic [FRACTION_BITS-1:0]   dither;
    logic                       high_gear;
    logic [BOOST_BITS-1:0]      boost_count;

    // Divider split, N = 3P + S
    function automatic logic [5:0] split(input logic [4:0] n);
        return {4'(n / 5'd3), 2'(n % 5'd3)};
    endfunction

    function automatic logic [FINE_UNITS-1:0] thermometer(input logic [6:0] code);
        for (int k = 0; k < FINE_UNITS; k++)
            thermometer[k] = (k < int'(code));
    endfunction

    // Reset release
    logic release_sync;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 1'b0;
        else
            release_sync <= 1'b1;
    end

    // Filter step
    logic                       filter_on;
    logic                       shift;
    logic                       next_gear;
    int                         kp_old;
    int                         kp_new;
    int                         ki;
    int                         integral_sum;
    logic [INTEGRAL_BITS-1:0]   integral_next;
    logic [FRACTION_BITS:0]     dither_sum;
    logic [7:0]                 code_sum;
    logic [6:0]                 code_next;

    always_comb begin
        filter_on = (state == FIRST) || (state == TRACK);
        shift     = (state == TRACK) && high_gear && (int'(boost_count) == BOOST);
        next_gear = high_gear && !shift;

        kp_old = (state == TRACK) ? (high_gear ? KP_HI : KP_LO) : 0;
        kp_new = next_gear ? KP_HI : KP_LO;
        ki     = next_gear ? KI_HI : KI_LO;

        // Move I by (KP_old - KP_new)/2 on every KP change, so the mean load I + KP/2
        // and with it the mean frequency does not step at activation or gear shift.
        integral_sum = int'(integral) + (early ? ki : -ki) + (kp_old - kp_new) * KP_TO_INTEGRAL;
        if (integral_sum < 0)
            integral_next = '0;
        else if (integral_sum > INTEGRAL_MAX)
            integral_next = INTEGRAL_BITS'(INTEGRAL_MAX);
        else
            integral_next = INTEGRAL_BITS'(integral_sum);
    end

    // Dither carry onto the last unit
    assign dither_sum = {1'b0, dither} + {1'b0, integral_next[FRACTION_BITS-1:0]};
    assign code_sum   = {1'b0, integral_next[INTEGRAL_BITS-1:FRACTION_BITS]} + {7'd0, dither_sum[FRACTION_BITS]};
    assign code_next  = code_sum[7] ? 7'(FINE_UNITS) : code_sum[6:0];

    // Sequencer and gear
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= LOAD;
            run_req     <= 1'b0;
            prop        <= '0;
            high_gear   <= 1'b1;
            boost_count <= '0;
        end else begin
            case (state)
                LOAD: begin
                    if (release_sync) begin
                        run_req <= 1'b1;
                        state   <= START;
                    end
                end
                START:   state <= FIRST;
                default: state <= TRACK;
            endcase

            if (filter_on) begin
                prop      <= early ? 3'(kp_new) : 3'd0;
                high_gear <= next_gear;
                if (next_gear)
                    boost_count <= boost_count + 1'b1;
            end
        end
    end

    // Codes and divider counts
    // No reset here. The presets are loaded on every edge in LOAD, so rst_n must stay
    // low across one falling edge before the codes are valid.
    always_ff @(negedge ref_clk) begin
        if (state == LOAD) begin
            band     <= preset_band;
            pol      <= preset_pol;
            {p, s}   <= split(n_div - 5'(wake_m));
            integral <= {preset_fine, FRACTION_BITS'(0)};
            dither   <= '0;
            fine     <= thermometer(preset_fine);
        end else begin
            // The counters take N at the end of the short first period.
            {p, s} <= split(n_div);
            if (filter_on) begin
                integral <= integral_next;
                dither   <= dither_sum[FRACTION_BITS-1:0];
                fine     <= thermometer(code_next);
            end
        end
    end

endmodule
