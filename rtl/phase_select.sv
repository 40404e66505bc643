// ============================================================================
// phase_select.sv  --  Reference selection and sense polarity toggle
// ============================================================================
`timescale 1ns / 1ps

module phase_select (
    input  logic CMPCLK,
    input  logic BS,
    input  logic REF0,
    input  logic REF1,
    input  logic SNSIN,
    input  logic RST_N,
    output logic REF,
    output logic SNS
);

    logic       sel;
    logic [1:0] flip;

    // Selection and per-reference toggle
    // The toggle of the reference that is about to be used flips at each
    // selection, so the heated residual that the chopper moves to f_sense
    // changes sign on every second use of each reference and cancels in pairs.
    always_ff @(negedge CMPCLK or negedge RST_N) begin
        if (!RST_N) begin
            sel  <= 1'b0;
            flip <= 2'b00;
        end else begin
            sel <= BS;
            if (BS)
                flip[1] <= ~flip[1];
            else
                flip[0] <= ~flip[0];
        end
    end

    // Outputs
    assign REF = sel ? REF1 : REF0;
    assign SNS = SNSIN ^ flip[sel];

endmodule

// ----------------------------------------------------------------------------
// d_cosim wrapper
// ----------------------------------------------------------------------------
// d_cosim maps the instance's nodes onto each vector from the top bit down,
// so the SPICE instance lists [CMPCLK BS REF0 REF1 SNSIN RST_N] [REF SNS],
// the same order as the concatenations below.
module phase_select_cosim (
    input  logic [5:0] in,
    output logic [1:0] out
);

    logic CMPCLK, BS, REF0, REF1, SNSIN, RST_N;
    logic REF, SNS;

    assign {CMPCLK, BS, REF0, REF1, SNSIN, RST_N} = in;
    assign out = {REF, SNS};

    phase_select core (
        .CMPCLK (CMPCLK),
        .BS     (BS),
        .REF0   (REF0),
        .REF1   (REF1),
        .SNSIN  (SNSIN),
        .RST_N  (RST_N),
        .REF    (REF),
        .SNS    (SNS)
    );

endmodule
