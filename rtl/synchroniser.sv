// =============================================================================
// synchroniser.sv          Two-flop synchroniser of cmp_out
// =============================================================================

module synchroniser (
    input  logic clk,
    input  logic rstb,
    input  logic d,
    output logic q
);

    logic meta;

    always_ff @(posedge clk or negedge rstb)
        if (!rstb) {q, meta} <= 2'b00;
        else       {q, meta} <= {meta, d};

endmodule
