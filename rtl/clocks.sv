// =============================================================================
// clocks.sv                Word clock and comparator strobe
// =============================================================================

module clocks (
    input  logic clkb,
    input  logic rstb,
    output logic clkw,
    output logic phase,
    output logic cmp_clk,
    output logic tick
);

    logic [2:0] count;

    // Word clock, clkb divided by two
    always_ff @(posedge clkb or negedge rstb)
        if (!rstb) clkw <= 1'b0;
        else       clkw <= ~clkw;

    // Separate copy of the word phase, so the 16:8 stage never takes the
    // clock net as data.
    always_ff @(posedge clkb or negedge rstb)
        if (!rstb) phase <= 1'b0;
        else       phase <= ~phase;

    // Strobe, word clock divided by 8
    always_ff @(posedge clkw or negedge rstb)
        if (!rstb) count <= 3'd0;
        else       count <= count + 3'd1;

    assign cmp_clk = count[2];

    // Last word of a strobe period: the decision of the strobe 4 words back
    // has passed the synchroniser, and a code changed here settles 4 words
    // before the next strobe.
    assign tick = (count == 3'd7);

endmodule
