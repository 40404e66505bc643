// ============================================================================
// thorel_ctrl.sv  --  conversion controller of the readout
// ============================================================================
`default_nettype none
`timescale 1ns / 1ps

module thorel_ctrl #(
    parameter int COUNTS    = 1050,
    parameter int DRV_HIGH  = 525,
    parameter int SNS_HALF  = 35,
    parameter int REF0_RISE = 371,
    parameter int REF1_RISE = 414,
    parameter int REF_HIGH  = 525,
    parameter int CMP_RISE  = 130,
    parameter int CMP_HIGH  = 10,
    parameter int SELECT    = 140,
    parameter int PERIODS   = 17143
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        BS,
    input  logic        TRIM,
    input  logic        TRIM_DRV,
    input  logic        TRIM_SNS,
    output logic        DRV,
    output logic        SNS,
    output logic        REF,
    output logic        CMPCLK,
    output logic        REF0,
    output logic        REF1,
    output logic [14:0] ONES,
    output logic        DONE
);

    // ---- Widths and edges ----
    localparam int CW = $clog2(COUNTS);
    localparam int SW = $clog2(2 * SNS_HALF);

    localparam logic [CW-1:0] COUNT_LAST = CW'(COUNTS - 1);
    localparam logic [CW-1:0] DRV_FALL   = CW'(DRV_HIGH);
    localparam logic [CW-1:0] REF0_ON    = CW'(REF0_RISE);
    localparam logic [CW-1:0] REF0_OFF   = CW'(REF0_RISE + REF_HIGH);
    localparam logic [CW-1:0] REF1_ON    = CW'(REF1_RISE);
    localparam logic [CW-1:0] REF1_OFF   = CW'(REF1_RISE + REF_HIGH);
    localparam logic [CW-1:0] CMP_ON     = CW'(CMP_RISE);
    localparam logic [CW-1:0] CMP_OFF    = CW'(CMP_RISE + CMP_HIGH);
    localparam logic [CW-1:0] SEL_COUNT  = CW'(SELECT);
    localparam logic [SW-1:0] SENSE_LAST = SW'(2 * SNS_HALF - 1);
    localparam logic [SW-1:0] SENSE_FALL = SW'(SNS_HALF);
    localparam logic [14:0]   LAST_USE   = 15'(PERIODS - 1);

    // ---- State ----
    logic [CW-1:0] count;
    logic [SW-1:0] sense;
    logic          sel;
    logic [1:0]    flip;
    logic [14:0]   uses;
    logic [14:0]   ones;

    // ---- Next state ----
    // Every output is registered from the values of the count that the edge
    // starts, so each output shows its Table 2 level during that count.
    logic [CW-1:0] count_next;
    logic [SW-1:0] sense_next;
    logic          select;
    logic          sel_next;
    logic [1:0]    flip_next;
    logic          ref0_next, ref1_next, sensin_next;

    always_comb begin
        count_next  = count == COUNT_LAST ? '0 : count + 1'b1;
        sense_next  = sense == SENSE_LAST ? '0 : sense + 1'b1;
        select      = count_next == SEL_COUNT;

        sel_next  = sel;
        flip_next = flip;
        if (select) begin
            sel_next        = BS;
            flip_next[BS]   = ~flip[BS];
        end

        ref0_next   = count_next >= REF0_ON && count_next < REF0_OFF;
        ref1_next   = count_next >= REF1_ON && count_next < REF1_OFF;
        sensin_next = sense_next < SENSE_FALL;
    end

    // ---- Sequence and selection ----
    // Reset parks both counters on their last value, so the first edge after
    // release starts count 0.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            count  <= COUNT_LAST;
            sense  <= SENSE_LAST;
            sel    <= 1'b0;
            flip   <= 2'b00;
            REF0   <= 1'b0;
            REF1   <= 1'b0;
            DRV    <= 1'b0;
            SNS    <= 1'b0;
            REF    <= 1'b0;
            CMPCLK <= 1'b0;
        end else begin
            count <= count_next;
            sense <= sense_next;
            sel   <= sel_next;
            flip  <= flip_next;
            REF0  <= ref0_next;
            REF1  <= ref1_next;

            // Trim mode holds the drive and sense switches from the pins
            if (TRIM) begin
                DRV    <= TRIM_DRV;
                SNS    <= TRIM_SNS;
                REF    <= 1'b0;
                CMPCLK <= 1'b0;
            end else begin
                DRV    <= count_next < DRV_FALL;
                SNS    <= sensin_next ^ flip_next[sel_next];
                REF    <= sel_next ? ref1_next : ref0_next;
                CMPCLK <= count_next >= CMP_ON && count_next < CMP_OFF;
            end
        end
    end

    // ---- Ones count ----
    // Each selection adds the bit that the loop used. The last selection of a
    // conversion goes straight into ONES, and DONE is high for that count.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            uses <= '0;
            ones <= '0;
            ONES <= '0;
            DONE <= 1'b0;
        end else begin
            DONE <= 1'b0;
            if (select) begin
                if (uses == LAST_USE) begin
                    uses <= '0;
                    ones <= '0;
                    ONES <= ones + 15'(BS);
                    DONE <= 1'b1;
                end else begin
                    uses <= uses + 1'b1;
                    ones <= ones + 15'(BS);
                end
            end
        end
    end

endmodule

// ----------------------------------------------------------------------------
// d_cosim wrapper
// ----------------------------------------------------------------------------
// d_cosim maps the instance's nodes onto each vector from the top bit down,
// so the SPICE instance lists [CLK BS RST_N] [DRV SNS REF CMPCLK]. Trim mode
// is tied off, since the trim benches drive DRV and SNS themselves.
/* verilator lint_off DECLFILENAME */
/* verilator lint_off UNUSEDSIGNAL */
module thorel_ctrl_cosim (
    input  logic [2:0] in,
    output logic [3:0] out
);

    logic        CLK, BS, RST_N;
    logic        DRV, SNS, REF, CMPCLK;
    logic        REF0, REF1, DONE;
    logic [14:0] ONES;

    assign {CLK, BS, RST_N} = in;
    assign out = {DRV, SNS, REF, CMPCLK};

    thorel_ctrl core (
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

endmodule
/* verilator lint_on UNUSEDSIGNAL */
/* verilator lint_on DECLFILENAME */

`default_nettype wire
