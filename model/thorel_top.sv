// ============================================================================
// thorel_top.sv  --  Verilator top: controller, model and conversions
// ============================================================================
`timescale 1ns / 1ps

module thorel_top #(
    parameter int REF0_RISE = 371,
    parameter int REF1_RISE = 414,
    parameter int PERIODS   = 17143
) (
    input  logic CLK,
    input  logic RST_N
);

    logic        BS;
    logic        DRV, SNS, REF, CMPCLK, REF0, REF1, DONE;
    logic [14:0] ONES;

    int conversions, periods, conversion, period, ones;
    bit trace;

    // ---- Run length ----
    // CLK and RST_N come from the C++ main of thorel/model.py, which holds
    // RST_N low across three rising edges after a real falling edge.
    initial begin
        if (!$value$plusargs("conversions=%d", conversions) || conversions < 1)
            $fatal(1, "thorel_top: +conversions=K with K of 1 or more is required");
        if (!$value$plusargs("periods=%d", periods) || periods < 1)
            $fatal(1, "thorel_top: +periods=N with N of 1 or more is required");
        trace = $test$plusargs("trace");
        $display("periods = %0d", periods);
        $display("controller_periods = %0d", PERIODS);
    end

    // ---- Controller and model ----
    thorel_ctrl #(
        .REF0_RISE (REF0_RISE),
        .REF1_RISE (REF1_RISE),
        .PERIODS   (PERIODS)
    ) ctrl (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .BS       (BS),
        .TRIM     (1'b0),
        .TRIM_DRV (1'b0),
        .TRIM_SNS (1'b0),
        .DRV      (DRV),
        .SNS      (SNS),
        .REF      (REF),
        .CMPCLK   (CMPCLK),
        .REF0     (REF0),
        .REF1     (REF1),
        .ONES     (ONES),
        .DONE     (DONE)
    );

    thorel_model model (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .DRV    (DRV),
        .SNS    (SNS),
        .REF    (REF),
        .CMPCLK (CMPCLK),
        .BS     (BS)
    );

    // ---- Bits and conversions ----
    // The controller takes BS at the edge that starts count 140; that is the
    // bit the loop uses for the period, and the sample it saw is the model's
    // integrator at count 130 of the same period. The run ends one count after
    // the last bit, so that the controller's DONE of that bit is printed.
    bit  finishing;
    real last_sample;

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            conversion <= 0;
            period     <= 0;
            ones       <= 0;
            finishing  <= 1'b0;
            last_sample <= 0.0;
        end else begin
            if (DONE)
                $display("controller ones = %0d", ONES);
            if (finishing)
                $finish;
            if (ctrl.select) begin
                if (trace)
                    $display("period %0d bit %0d sample %.12e step %.12e", period, BS, model.sample_level,
                             model.sample_level - last_sample);
                last_sample <= model.sample_level;
                if (period == periods - 1) begin
                    $display("conversion %0d ones = %0d", conversion, ones + (BS ? 1 : 0));
                    if (conversion == conversions - 1)
                        finishing <= 1'b1;
                    conversion <= conversion + 1;
                    period     <= 0;
                    ones       <= 0;
                end else begin
                    period <= period + 1;
                    ones   <= ones + (BS ? 1 : 0);
                end
            end
        end
    end

endmodule
