// =============================================================================
// sequencer.sv             Bring-up and background calibration order
// =============================================================================

module sequencer (
    input  logic        clk,
    input  logic        rstb,
    input  logic        tick,
    input  logic        enable,
    input  logic        cal_enable,
    input  logic        background,
    input  logic [15:0] interval,
    input  logic        busy,
    input  logic        done,
    input  logic        settled,
    input  logic        flag_pu,
    input  logic        flag_pd,

    output logic [2:0]  state,
    output logic        start,
    output logic        side,
    output logic        direct,
    output logic        en,
    output logic        rep_en,
    output logic        rep_en_next
);

    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] PU_SEARCH = 3'd1;
    localparam logic [2:0] PU_APPLY  = 3'd2;
    localparam logic [2:0] PD_SEARCH = 3'd3;
    localparam logic [2:0] PD_APPLY  = 3'd4;
    localparam logic [2:0] RUN       = 3'd5;
    localparam logic [2:0] FAULT     = 3'd6;

    logic [2:0]  next_state;
    logic        next_side;
    logic        tracking;
    logic        launch;
    logic        due;
    logic [15:0] elapsed;
    logic [1:0]  lead;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    always_comb begin
        next_state = state;
        case (state)
            IDLE:      next_state = cal_enable ? PU_SEARCH : RUN;
            PU_SEARCH: if (done) next_state = flag_pu ? FAULT : PU_APPLY;
            PU_APPLY:  if (settled) next_state = PD_SEARCH;
            PD_SEARCH: if (done) next_state = flag_pd ? FAULT : PD_APPLY;
            PD_APPLY:  if (settled) next_state = RUN;
            RUN:       ;
            default:   next_state = FAULT;
        endcase
    end

    always_ff @(posedge clk or negedge rstb)
        if (!rstb) begin
            state     <= IDLE;
            next_side <= 1'b0;
            en        <= 1'b0;
        end else begin
            state <= next_state;
            en    <= enable && (state == RUN);
            if (state == RUN && done) next_side <= ~next_side;
        end

    // ------------------------------------------------------------------------
    // Search requests
    // ------------------------------------------------------------------------

    // In operation a search starts on the second strobe tick after rep_en
    // rose, exactly 16 words later. zcal takes a request only on a tick.
    // Applied codes settle within 15 words of the done that moved a target,
    // and rep_en cannot rise before the tick after that done, so the codes
    // have settled by the start and no settled check is needed in operation.
    assign tracking = cal_enable && background;
    assign start    = (state == PU_SEARCH) || (state == PD_SEARCH)
                   || (state == RUN && tracking && rep_en && lead == 2'd1);
    assign side     = (state == PU_SEARCH) ? 1'b0 : (state == PD_SEARCH) ? 1'b1 : next_side;
    assign direct   = (state != RUN);
    assign launch   = start && tick && !busy;

    // ------------------------------------------------------------------------
    // Search interval
    // ------------------------------------------------------------------------

    // Words since the last search start, or since the run state was reached.
    // It saturates, so a long wait with background calibration off cannot
    // wrap it.
    always_ff @(posedge clk or negedge rstb)
        if (!rstb)
            elapsed <= 16'd0;
        else if (launch || (next_state == RUN && state != RUN))
            elapsed <= 16'd0;
        else if (elapsed != 16'hFFFF)
            elapsed <= elapsed + 16'd1;

    // rep_en rising at this edge puts the search start 16 words on, which
    // must lie at least CAL_INTERVAL words after the previous start. elapsed
    // reads one word short of the edge, hence 17.
    assign due = ({1'b0, elapsed} + 17'd17 >= {1'b0, interval});

    // ------------------------------------------------------------------------
    // Replica enable
    // ------------------------------------------------------------------------

    // High through bring-up from the first word after reset. In operation it
    // rises on a tick once a search is due and falls on the word after that
    // search's done. A search under way keeps it high even when background
    // calibration is switched off, because a search on unbiased replicas
    // would end in a time-out. A start not yet begun is dropped.
    always_comb
        if (state != RUN)
            rep_en_next = (next_state == PU_SEARCH) || (next_state == PU_APPLY)
                       || (next_state == PD_SEARCH) || (next_state == PD_APPLY);
        else if (rep_en)
            rep_en_next = !done && (busy || tracking);
        else
            rep_en_next = tracking && tick && due && !busy;

    always_ff @(posedge clk or negedge rstb)
        if (!rstb) begin
            rep_en <= 1'b0;
            lead   <= 2'd0;
        end else begin
            rep_en <= rep_en_next;
            if (!rep_en)                            lead <= 2'd0;
            else if (tick && !busy && lead != 2'd3) lead <= lead + 2'd1;
        end

endmodule
