// Reset test of havrik_logic: no output may be unknown once reset has been applied

`timescale 1ps/1ps

module havrik_logic_reset_tb;

    localparam int PERIOD = 4000;

    logic         ref_clk = 1'b0;
    logic         rst_n;
    logic         early = 1'b1;
    logic         tcr = 1'b0;
    logic [4:0]   n_div = 5'd24;
    logic [4:0]   preset_band = 5'd9;
    logic [6:0]   preset_fine = 7'd100;
    logic         preset_pol = 1'b1;
    logic [3:0]   wake_m = 4'd6;
    logic [4:0]   band;
    logic [126:0] fine;
    logic [2:0]   prop;
    logic         pol;
    logic [3:0]   p;
    logic [1:0]   s;
    logic         run_req;

    havrik_logic dut (.*);

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    int unknown = 0;
    int checks = 0;

    // Count every output port that holds an x or z bit
    task automatic check_known(input string when);
        automatic int count = 0;
        count += $isunknown(band);
        count += $isunknown(fine);
        count += $isunknown(prop);
        count += $isunknown(pol);
        count += $isunknown(p);
        count += $isunknown(s);
        count += $isunknown(run_req);
        checks++;
        if (count != 0)
            $display("FAIL: %0d outputs unknown %s", count, when);
        unknown += count;
    endtask

    initial begin
        // Reset held across one falling edge
        rst_n = 1'b0;
        @(negedge ref_clk) #1;
        check_known("in reset after one falling edge");
        @(posedge ref_clk) #1;
        check_known("in reset");

        // Released, running with the filter on
        rst_n = 1'b1;
        repeat (40) @(posedge ref_clk);
        #1 check_known("while running");

        // Asserted between edges, where the run request and the loads must drop at once
        #700 rst_n = 1'b0;
        #1 check_known("right after an asynchronous reset");
        if (run_req !== 1'b0 || prop !== 3'd0) begin
            $display("FAIL: run_req or prop did not clear asynchronously");
            unknown++;
        end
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
