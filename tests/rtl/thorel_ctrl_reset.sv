// ============================================================================
// thorel_ctrl_reset.sv  --  reset test of the conversion controller
// ============================================================================
`timescale 1ns / 1ps

module thorel_ctrl_reset;

    localparam int COUNT_NS = 100;
    localparam int PERIOD   = 1050;

    // Declared with their start values, so that none has an edge at time zero
    logic CLK      = 1'b0;
    logic RST_N    = 1'b0;
    logic BS       = 1'b0;
    logic TRIM     = 1'b0;
    logic TRIM_DRV = 1'b1;
    logic TRIM_SNS = 1'b1;

    logic        DRV, SNS, REF, CMPCLK, REF0, REF1, DONE;
    logic [14:0] ONES;

    // A short conversion, so that ONES and DONE change within the test
    thorel_ctrl #(.PERIODS (4)) dut (.*);

    always #(COUNT_NS / 2) CLK = ~CLK;

    // Bits the comparator hands over, changed at count 131 of each period
    logic [6:0] pattern = 7'b0110010;
    int   cycles = 0;

    always @(posedge CLK) begin
        if (RST_N)
            cycles <= cycles + 1;
        else
            cycles <= 0;
    end

    always @(negedge CLK)
        if (cycles % PERIOD == 131)
            BS <= pattern[(cycles / PERIOD) % 7];

    // ---- Checks ----
    int unknown = 0, wrong = 0, points = 0;

    task automatic look(string where);
        logic [21:0] bits;
        bits = {DRV, SNS, REF, CMPCLK, REF0, REF1, DONE, ONES};
        points++;
        for (int k = 0; k < 22; k++)
            if (bits[k] !== 1'b0 && bits[k] !== 1'b1)
                unknown++;
        if ($isunknown(bits))
            $display("unknown: %s, outputs %b", where, bits);
    endtask

    task automatic expect_reset(string where);
        look(where);
        if ({DRV, SNS, REF, CMPCLK, REF0, REF1, DONE, ONES} !== 22'd0) begin
            wrong++;
            $display("wrong: %s, outputs not at their reset level", where);
        end
    endtask

    // Samples fall mid-count, half a clock period after the edge
    task automatic at_count(int count);
        wait (cycles == count + 1);
        @(negedge CLK);
    endtask

    initial begin
        // RST_N is low from time zero, so only the clock edges reset the logic
        #(3 * COUNT_NS + 20);
        expect_reset("after three edges in reset");
        #(2 * COUNT_NS) RST_N = 1'b1;

        at_count(0);
        look("count 0");
        if ({DRV, SNS, REF0, REF1, CMPCLK} !== 5'b11000) begin
            wrong++;
            $display("wrong: the first count after release is not count 0");
        end
        at_count(1);            look("count 1");
        at_count(139);          look("count 139");
        at_count(140);          look("count 140");
        at_count(141);          look("count 141");
        at_count(500);          look("count 500");
        at_count(1049);         look("count 1049");
        at_count(3 * PERIOD + 140);
        look("the first DONE");
        if (DONE !== 1'b1) begin
            wrong++;
            $display("wrong: no DONE after four periods");
        end
        at_count(5 * PERIOD + 600);
        look("period 5");

        // Reset again mid-count, with a real falling edge of RST_N
        #(COUNT_NS / 4) RST_N = 1'b0;
        #1 expect_reset("1 ns after RST_N falls");
        #(3 * COUNT_NS) expect_reset("three edges later");

        // Trim mode from reset
        TRIM = 1'b1;
        #(COUNT_NS) RST_N = 1'b1;
        at_count(2);
        look("trim mode");
        if ({DRV, SNS, REF, CMPCLK} !== 4'b1100) begin
            wrong++;
            $display("wrong: trim mode does not hold the pins");
        end
        TRIM = 1'b0;
        at_count(PERIOD + 300);
        look("after trim mode");

        $display("points = %0d", points);
        $display("reset_failures = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
