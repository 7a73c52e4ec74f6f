// =============================================================================
// clocks.sv                Word clock and comparator strobe
// =============================================================================

module clocks (
    input  logic clkb,
    input  logic rstb,
    input  logic gate,
    output logic clkw,
    output logic phase,
    output logic cmp_clk,
    output logic tick
);

    logic [2:0] count;
    logic [2:0] count_next;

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
    assign count_next = count + 3'd1;

    always_ff @(posedge clkw or negedge rstb)
        if (!rstb) count <= 3'd0;
        else       count <= count_next;

    // The strobe runs only while the replicas are enabled, so the comparator
    // neither switches nor decides on an unbiased node. gate is rep_en's next
    // value, and the strobe is a flop of its own because rep_en and count[2]
    // can change in opposite senses on one edge, where a plain AND of the
    // two would glitch.
    always_ff @(posedge clkw or negedge rstb)
        if (!rstb) cmp_clk <= 1'b0;
        else       cmp_clk <= count_next[2] && gate;

    // Last word of a strobe period: the decision of the strobe 4 words back
    // has passed the synchroniser, and a code changed here settles 4 words
    // before the next strobe.
    assign tick = (count == 3'd7);

endmodule
