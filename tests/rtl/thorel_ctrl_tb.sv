// ============================================================================
// thorel_ctrl_tb.sv  --  self-checking testbench of the conversion controller
// ============================================================================
`timescale 1ns / 1ps

module thorel_ctrl_tb;

    localparam int COUNT_NS     = 100;
    localparam int PERIOD       = 1050;
    localparam int SHORT        = 40;
    localparam int LONG         = 17143;
    localparam int PRINTED_MAX  = 20;
    localparam int USED_MIN     = 10;
    localparam string UNITS [3] = '{"loop", "short", "trim"};

    // Declared with their start values, so that none has an edge at time zero
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic bs;

    logic trim     = 1'b0;
    logic trim_drv = 1'b0;
    logic trim_sns = 1'b0;

    int periods = 2000;

    // ---- Controllers ----
    // The loop runs through the first controller only. The second has a short
    // conversion, and the third enters trim mode from time to time. Both see
    // the same bits, so their sequences must match the first one's.
    logic        drv [3], sns [3], ref_out [3], cmpclk [3], ref0 [3], ref1 [3], done [3];
    logic [14:0] ones [3];

    thorel_ctrl loop_ctrl (
        .CLK (clk), .RST_N (rst_n), .BS (bs),
        .TRIM (1'b0), .TRIM_DRV (1'b0), .TRIM_SNS (1'b0),
        .DRV (drv[0]), .SNS (sns[0]), .REF (ref_out[0]), .CMPCLK (cmpclk[0]),
        .REF0 (ref0[0]), .REF1 (ref1[0]), .ONES (ones[0]), .DONE (done[0]));

    thorel_ctrl #(.PERIODS (SHORT)) short_ctrl (
        .CLK (clk), .RST_N (rst_n), .BS (bs),
        .TRIM (1'b0), .TRIM_DRV (1'b0), .TRIM_SNS (1'b0),
        .DRV (drv[1]), .SNS (sns[1]), .REF (ref_out[1]), .CMPCLK (cmpclk[1]),
        .REF0 (ref0[1]), .REF1 (ref1[1]), .ONES (ones[1]), .DONE (done[1]));

    thorel_ctrl #(.PERIODS (SHORT)) trim_ctrl (
        .CLK (clk), .RST_N (rst_n), .BS (bs),
        .TRIM (trim), .TRIM_DRV (trim_drv), .TRIM_SNS (trim_sns),
        .DRV (drv[2]), .SNS (sns[2]), .REF (ref_out[2]), .CMPCLK (cmpclk[2]),
        .REF0 (ref0[2]), .REF1 (ref1[2]), .ONES (ones[2]), .DONE (done[2]));

    thorel_model model (
        .CLK (clk), .RST_N (rst_n), .DRV (drv[0]), .SNS (sns[0]), .REF (ref_out[0]),
        .CMPCLK (cmpclk[0]), .BS (bs));

    // ---- Clock and reset ----
    // RST_N falls after time zero and stays low across five clock edges; it
    // rises between edges, so the next rising edge starts count 0.
    always #(COUNT_NS / 2) clk = ~clk;

    initial begin
        void'($value$plusargs("periods=%d", periods));
        #30 rst_n = 1'b0;
        #(5 * COUNT_NS) rst_n = 1'b1;
    end

    // ---- Reference sequence ----
    // Count and period of the rising edge just passed, from Table 2
    int   cycles = 0;
    int   count  = -1;
    int   period = -1;
    logic bs_held;
    logic exp_sel = 1'b0;
    logic [1:0] exp_flip = 2'b00;
    logic exp_drv, exp_snsin, exp_ref0, exp_ref1, exp_cmpclk, exp_sns, exp_ref;

    always_comb begin
        exp_drv    = count >= 0 && count < 525;
        exp_snsin  = count >= 0 && count % 70 < 35;
        exp_ref0   = count >= 371 && count < 896;
        exp_ref1   = count >= 414 && count < 939;
        exp_cmpclk = count >= 130 && count < 140;
        exp_ref    = exp_sel ? exp_ref1 : exp_ref0;
        exp_sns    = exp_snsin ^ exp_flip[exp_sel];
    end

    // ---- Reference conversion and selection ----
    // A conversion is the next SHORT or LONG selections. ONES takes the sum at
    // the last one, and DONE is high during that count 140.
    int   sum [2] = '{0, 0};
    int   used [2] = '{0, 0};
    int   exp_ones [2] = '{0, 0};
    logic exp_done [2] = '{1'b0, 1'b0};
    int   conversions = 0;

    always @(posedge clk) begin
        if (rst_n) begin
            count  = cycles % PERIOD;
            period = cycles / PERIOD;
            cycles++;
            if (count == 140) begin
                exp_sel = bs_held;
                exp_flip[bs_held] = ~exp_flip[bs_held];
            end

            for (int k = 0; k < 2; k++) begin
                exp_done[k] = 1'b0;
                if (count == 140) begin
                    sum[k] += int'(bs_held);
                    used[k]++;
                    if (used[k] == (k == 0 ? LONG : SHORT)) begin
                        exp_ones[k] = sum[k];
                        exp_done[k] = 1'b1;
                        sum[k]      = 0;
                        used[k]     = 0;
                        if (k == 1)
                            conversions++;
                    end
                end
            end
        end
    end

    // ---- Trim pattern ----
    // Windows of 1500 counts, not aligned with the period, with random pin
    // levels. The pins change mid-count and the controller registers them.
    int unsigned seed = 32'h0bad_5eed;
    logic exp_trim = 1'b0, exp_trim_drv = 1'b0, exp_trim_sns = 1'b0;

    always @(posedge clk) begin
        exp_trim     = trim;
        exp_trim_drv = trim_drv;
        exp_trim_sns = trim_sns;
    end

    always @(negedge clk) begin
        seed = seed ^ (seed << 13);
        seed = seed ^ (seed >> 17);
        seed = seed ^ (seed << 5);
        trim     <= (cycles + 300) / 1500 % 4 == 1;
        trim_drv <= seed[3];
        trim_sns <= seed[9];
    end

    // ---- Checks ----
    int failures = 0, printed = 0, checked = 0, trimmed = 0;
    int selections = 0, ones_seen = 0, inverted = 0, dones = 0;

    function automatic void mismatch(string unit, string name, int got, int expected);
        failures++;
        if (printed < PRINTED_MAX) begin
            printed++;
            $display("mismatch: %s %s is %0d, expected %0d, at count %0d of period %0d",
                     unit, name, got, expected, count, period);
        end
    endfunction

    function automatic void compare(string unit, string name, logic got, logic expected);
        if (got !== expected)
            mismatch(unit, name, int'(got), int'(expected));
    endfunction

    // Sampled mid-count, when every output has settled
    always @(negedge clk) begin
        if (count == 139)
            bs_held = bs;

        if (period >= 0) begin
            checked++;
            if (count == 140) begin
                selections++;
                ones_seen += int'(exp_sel);
            end
            if (count == 200 && exp_flip[exp_sel])
                inverted++;

            for (int unit = 0; unit < 3; unit++) begin
                string name;
                name = UNITS[unit];
                compare(name, "REF0", ref0[unit], exp_ref0);
                compare(name, "REF1", ref1[unit], exp_ref1);
                if (unit == 2 && exp_trim) begin
                    compare(name, "DRV", drv[unit], exp_trim_drv);
                    compare(name, "SNS", sns[unit], exp_trim_sns);
                    compare(name, "REF", ref_out[unit], 1'b0);
                    compare(name, "CMPCLK", cmpclk[unit], 1'b0);
                end else begin
                    compare(name, "DRV", drv[unit], exp_drv);
                    compare(name, "SNS", sns[unit], exp_sns);
                    compare(name, "REF", ref_out[unit], exp_ref);
                    compare(name, "CMPCLK", cmpclk[unit], exp_cmpclk);
                end
                compare(name, "DONE", done[unit], exp_done[unit == 0 ? 0 : 1]);
                if ($isunknown(ones[unit]) || int'(ones[unit]) != exp_ones[unit == 0 ? 0 : 1])
                    mismatch(name, "ONES", int'(ones[unit]), exp_ones[unit == 0 ? 0 : 1]);
            end
            if (exp_trim)
                trimmed++;
            if (done[1] === 1'b1)
                dones++;
        end

        if (period == periods) begin
            // Each property must have been exercised, else the run proves nothing
            if (selections < periods || ones_seen < USED_MIN || selections - ones_seen < USED_MIN) begin
                failures++;
                $display("mismatch: the loop used a reference fewer than %0d times", USED_MIN);
            end
            if (inverted == 0 || inverted == periods) begin
                failures++;
                $display("mismatch: no inversion seen, or inversion in every period");
            end
            if (conversions < 2 || dones != conversions) begin
                failures++;
                $display("mismatch: %0d short conversions but %0d DONE counts", conversions, dones);
            end
            if (trimmed == 0 || trimmed == checked) begin
                failures++;
                $display("mismatch: trim mode was not exercised");
            end
            $display("periods = %0d", periods);
            $display("checked_counts = %0d", checked);
            $display("selections = %0d", selections);
            $display("ones_mean = %0.5f", real'(ones_seen) / real'(selections));
            $display("inverted_periods = %0d", inverted);
            $display("conversions = %0d", conversions);
            $display("trim_counts = %0d", trimmed);
            $display("failures = %0d", failures);
            $finish;
        end
    end

endmodule
