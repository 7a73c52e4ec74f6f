// =============================================================================
// prbs.sv                  PRBS7 and PRBS31, 16 bits a word
// =============================================================================

module prbs (
    input  logic        clk,
    input  logic        rstb,
    input  logic        long,       // 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS31 (x^31 + x^28 + 1)
    output logic [15:0] bits
);

    // history[k] is the bit sent k + 1 bits ago
    logic [30:0] history;
    logic [30:0] shifted;

    function automatic logic [46:0] advance(input logic [30:0] past, input logic long_sequence);
        logic [30:0] state;
        logic [15:0] out;
        logic        fresh;
        state = past;
        for (int i = 0; i < 16; i++) begin
            fresh  = long_sequence ? (state[27] ^ state[30]) : (state[5] ^ state[6]);
            out[i] = fresh;
            state  = {state[29:0], fresh};
        end
        return {state, out};
    endfunction

    // Next 16 bits, bit 0 first
    assign {shifted, bits} = advance(history, long);

    always_ff @(posedge clk or negedge rstb)
        if (!rstb) history <= {31{1'b1}};
        else       history <= shifted;

endmodule
