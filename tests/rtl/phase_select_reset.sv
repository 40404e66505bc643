// ============================================================================
// phase_select_reset.sv  --  reset and inversion test of phase_select
// ============================================================================
`timescale 1ns / 1ps

module phase_select_reset;

    localparam int COUNT_NS = 100;
    localparam int PERIOD   = 1050;
    localparam int PERIODS  = 7;

    // Declared with their start values, so that none has an edge at time zero
    logic clk10  = 1'b0;
    logic CMPCLK = 1'b0;
    logic REF0   = 1'b0;
    logic REF1   = 1'b0;
    logic SNSIN  = 1'b1;
    logic RST_N  = 1'b0;
    logic BS;
    logic REF, SNS;
    int   count  = 0;
    int   period = 0;

    // Bits the comparator hands over, one per period, both references used
    // twice and more
    logic [PERIODS-1:0] pattern = 7'b0110010;

    phase_select dut (.*);

    // ---- Clock plan ----
    always #(COUNT_NS / 2) clk10 = ~clk10;

    int next;

    always @(posedge clk10) begin
        next = count == PERIOD - 1 ? 0 : count + 1;
        if (next == 0)
            period <= period + 1;
        count  <= next;
        CMPCLK <= next >= 130 && next < 140;
        REF0   <= next >= 371 && next < 896;
        REF1   <= next >= 414 && next < 939;
        SNSIN  <= (next % 70) < 35;
    end

    assign BS = pattern[period % PERIODS];

    // RST_N is low from time zero across the first CMPCLK pulse, so only the
    // falling clock edge at count 140 can reset the logic. An earlier release
    // (+release=40) leaves the logic unknown, as in a deck without that edge.
    int release_count = 200;

    initial begin
        void'($value$plusargs("release=%d", release_count));
        #(release_count * COUNT_NS) RST_N = 1'b1;
    end

    // ---- Reference model ----
    logic expected_sel;
    logic [1:0] uses;
    int   failures = 0, unknown = 0, inverted = 0, checked = 0;

    initial begin
        expected_sel = 1'b0;
        uses = 2'b00;
    end

    always @(negedge CMPCLK) begin
        if (RST_N) begin
            expected_sel = BS;
            uses[BS] = ~uses[BS];
        end
    end

    // ---- Checks ----
    // Sampled mid-count, every count after the first falling CMPCLK edge
    always @(negedge clk10) begin
        if (period > 0 || count > 141) begin
            checked++;
            if ((^{REF, SNS}) === 1'bx) begin
                unknown++;
            end else begin
                if (REF !== (expected_sel ? REF1 : REF0))
                    failures++;
                if (SNS !== (SNSIN ^ uses[expected_sel]))
                    failures++;
            end
            if (count == 200 && uses[expected_sel])
                inverted++;
        end
    end

    initial begin
        #((PERIODS * PERIOD - 1) * COUNT_NS);
        // Six selections after reset; each reference's first use is inverted
        if (inverted < 2)
            failures++;
        $display("checked = %0d", checked);
        $display("inverted_periods = %0d", inverted);
        $display("unknown_samples = %0d", unknown);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
