// =============================================================================
// sequencer.sv             Bring-up and background calibration order
// =============================================================================

module sequencer (
    input  logic       clk,
    input  logic       rstb,
    input  logic       enable,
    input  logic       cal_enable,
    input  logic       background,
    input  logic       done,
    input  logic       settled,
    input  logic       flag_pu,
    input  logic       flag_pd,

    output logic [2:0] state,
    output logic       start,
    output logic       side,
    output logic       direct,
    output logic       en
);

    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] PU_SEARCH = 3'd1;
    localparam logic [2:0] PU_APPLY  = 3'd2;
    localparam logic [2:0] PD_SEARCH = 3'd3;
    localparam logic [2:0] PD_APPLY  = 3'd4;
    localparam logic [2:0] RUN       = 3'd5;
    localparam logic [2:0] FAULT     = 3'd6;

    logic next_side;

    // Search requests
    assign start  = (state == PU_SEARCH) || (state == PD_SEARCH)
                 || (state == RUN && cal_enable && background && settled);
    assign side   = (state == PU_SEARCH) ? 1'b0 : (state == PD_SEARCH) ? 1'b1 : next_side;
    assign direct = (state != RUN);

    always_ff @(posedge clk or negedge rstb)
        if (!rstb) begin
            state     <= IDLE;
            next_side <= 1'b0;
            en        <= 1'b0;
        end else begin
            en <= enable && (state == RUN);

            case (state)
                IDLE:      state <= cal_enable ? PU_SEARCH : RUN;
                PU_SEARCH: if (done) state <= flag_pu ? FAULT : PU_APPLY;
                PU_APPLY:  if (settled) state <= PD_SEARCH;
                PD_SEARCH: if (done) state <= flag_pd ? FAULT : PD_APPLY;
                PD_APPLY:  if (settled) state <= RUN;
                RUN:       if (done) next_side <= ~next_side;
                default:   state <= FAULT;
            endcase
        end

endmodule
