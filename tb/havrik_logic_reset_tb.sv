// Reset test of havrik_logic: no output may be unknown from 1 ps after rst_n falls

`timescale 1ps/1ps

module havrik_logic_reset_tb;

    localparam int PERIOD = 4000;

    logic         ref_clk = 1'b0;
    logic         rst_n = 1'bx;
    logic         early = 1'b1;
    logic         tcr = 1'b0;
    logic         reg_we = 1'b0;
    logic [3:0]   reg_addr = 4'd6;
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

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // tcr toggles on its own so the counter domain runs too
    always #1700 tcr = run_req ? ~tcr : 1'b0;

    int unknown = 0;
    int checks = 0;

    task automatic check_known(input string when);
        automatic int count = 0;
        count += $isunknown(reg_rdata);
        count += $isunknown(band);
        count += $isunknown(fine);
        count += $isunknown(prop);
        count += $isunknown(pol);
        count += $isunknown(p);
        count += $isunknown(s);
        count += $isunknown(run_req);
        count += $isunknown(lock);
        count += $isunknown(lol);
        count += $isunknown(cal_fail);
        checks++;
        if (count != 0)
            $display("FAIL: %0d outputs unknown %s", count, when);
        unknown += count;
    endtask

    initial begin
        // Power-up: every flop is unknown until rst_n falls between clock edges
        #1300 rst_n = 1'b0;
        #1 check_known("1 ps after the first reset");
        @(negedge ref_clk) #1;
        check_known("in reset after a falling edge");

        // Released, searching with the registers read one after another
        #500 rst_n = 1'b1;
        for (int k = 0; k < 400; k++) begin
            @(negedge ref_clk) #1;
            reg_addr = 4'(k % 11);
            check_known("while running");
        end

        // Asserted between edges
        #700 rst_n = 1'b0;
        #1 check_known("1 ps after a reset while running");
        if (run_req !== 1'b0 || prop !== 3'd0 || lock !== 1'b0)
            $display("FAIL: run_req, prop or lock did not clear at once");
        unknown += (run_req !== 1'b0) + (prop !== 3'd0) + (lock !== 1'b0);
        repeat (2) @(negedge ref_clk);
        #1 check_known("after a second reset");

        $display("reset_checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        if (unknown != 0)
            $fatal(1, "logic_reset_tb: FAIL");
        $display("logic_reset_tb: PASS");
        $finish;
    end

endmodule
