// =============================================================================
// ser16to8.sv              Main and post bytes from the word
// =============================================================================

module ser16to8 (
    input  logic        clkb,
    input  logic        rstb,
    input  logic        phase,
    input  logic [15:0] word,
    input  logic        hold,
    output logic [7:0]  dm,
    output logic [7:0]  dp
);

    logic [7:0] upper;
    logic [7:0] next;

    // The word changes just after the edge at which phase rises, so it is
    // taken at the following edge, mid-word.
    assign next = phase ? word[7:0] : upper;

    always_ff @(posedge clkb or negedge rstb)
        if (!rstb) begin
            upper <= 8'd0;
            dm    <= 8'd0;
            dp    <= 8'd0;
        end else begin
            if (phase) upper <= word[15:8];
            dm <= next;
            dp <= hold ? 8'd0 : {next[6:0], dm[7]};
        end

endmodule
