// d_cosim wrapper of havrik_logic with a register sequencer, built by vlnggen
//
// The stock vlnggen shim reads each port through a 32-bit int mask, and Verilator keeps
// ports of one C type in declaration order. So every slice is 17 to 31 bits wide (one
// C type), declared highest first, and the instance still reads as one vector each way:
//   adut [scale7 ... ref_clk] [state124 ... state0 lock run_req s1 s0 p3 ... fine1 fine0] logic_model
// The state slices carry the filter's internal state for the loop bench's record.

`timescale 1ps/1ps

module havrik_cosim (
    input  logic [18:0] din_37_19,
    input  logic [18:0] din_18_0,
    output logic [24:0] dout_268_244,
    output logic [24:0] dout_243_219,
    output logic [24:0] dout_218_194,
    output logic [24:0] dout_193_169,
    output logic [24:0] dout_168_144,
    output logic [19:0] dout_143_124,
    output logic [30:0] dout_123_93,
    output logic [30:0] dout_92_62,
    output logic [30:0] dout_61_31,
    output logic [30:0] dout_30_0
);

    // run_req rises on this falling edge of ref_clk after rst_n rises
    localparam int WAKE_FALL = 43;

    logic [37:0]  din;
    logic [143:0] dout;
    logic [124:0] filter_state;

    assign din = {din_37_19, din_18_0};
    assign {dout_268_244, dout_243_219, dout_218_194, dout_193_169, dout_168_144} = filter_state;
    assign {dout_143_124, dout_123_93, dout_92_62, dout_61_31, dout_30_0} = dout;

    logic         ref_clk;
    logic         rst_n;
    logic         early;
    logic         tcr;
    logic [4:0]   n_div;
    logic [4:0]   preset_band;
    logic [6:0]   preset_fine;
    logic [3:0]   preset_fraction;
    logic         preset_pol;
    logic [3:0]   wake_m;
    logic [7:0]   scale;

    assign {scale, wake_m, preset_pol, preset_fraction, preset_fine, preset_band, n_div, tcr, early, rst_n,
            ref_clk} = din;

    logic         reg_we;
    logic [3:0]   reg_addr;
    logic [15:0]  reg_wdata;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0]  reg_rdata;
    logic         lol;
    logic         cal_fail;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0]   band;
    logic [126:0] fine;
    logic [2:0]   prop;
    logic         pol;
    logic [3:0]   p;
    logic [1:0]   s;
    logic         run_req;
    logic         lock;

    assign dout = {lock, run_req, s, p, pol, band, prop, fine};

    havrik_logic u_logic (.*);

    // Filter state after each falling edge, read by the loop bench only. The window's tcr
    // mark goes out as its distance from the present count, so a model run with its own
    // count can take it up.
    logic [5:0] window_gap;

    assign window_gap = u_logic.count_now - u_logic.q.window_tcr;

    assign filter_state = {u_logic.q.integral, u_logic.dither, u_logic.q.kp_applied, u_logic.q.state,
                           u_logic.q.boost, u_logic.q.boost_count, u_logic.q.slew_shift, u_logic.q.acquire,
                           u_logic.q.have_decision, u_logic.q.last_decision, u_logic.q.window_on,
                           u_logic.q.window_count, u_logic.q.window_sum, u_logic.q.run_length,
                           u_logic.q.run_fail, u_logic.q.retry_left, u_logic.q.clamp_count, window_gap,
                           u_logic.q.wake_stage, u_logic.q.wake_count, u_logic.q.wake_round, u_logic.q.wake_run,
                           u_logic.q.slew_up, u_logic.wake_sum, u_logic.wake_last};

    // Register sequencer
    // Write k is held on the port until falling edge k + 1 after the release. The release
    // of standby waits until the gains for the written SCALE and band are in use: the last
    // write that moves them lands on edge 4, and the logic takes up to 33 edges more. The
    // logic leaves STANDBY one edge after the release and raises run_req one edge later.
    localparam int RELEASE_STEP = 40;

    logic [5:0] step;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            step <= '0;
        else if (int'(step) <= RELEASE_STEP)
            step <= step + 6'd1;
    end

    always_comb begin
        reg_we    = int'(step) < 5 || int'(step) == RELEASE_STEP;
        reg_addr  = 4'd0;
        reg_wdata = 16'd0;
        case (int'(step))
            0: begin reg_addr = 4'd9;  reg_wdata = {scale, scale}; end
            1: begin reg_addr = 4'd10; reg_wdata = {scale, scale}; end
            2: begin reg_addr = 4'd5;  reg_wdata = {11'd0, preset_pol, wake_m}; end
            3: begin reg_addr = 4'd8;  reg_wdata = {preset_fraction, preset_fine, preset_band}; end
            4: begin reg_addr = 4'd0;  reg_wdata = {7'd0, 1'b1, 1'b1, 1'b1, 1'b1, n_div}; end
            RELEASE_STEP: begin reg_addr = 4'd0; reg_wdata = {7'd0, 1'b1, 1'b1, 1'b0, 1'b1, n_div}; end
            default: ;
        endcase
    end

    if (RELEASE_STEP + 3 != WAKE_FALL) begin : gen_wake_check
        $error("the sequencer no longer wakes the loop on falling edge WAKE_FALL");
    end

endmodule
