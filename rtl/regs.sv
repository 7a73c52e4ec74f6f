// =============================================================================
// regs.sv                  Register block
// =============================================================================

module regs (
    input  logic        clk,
    input  logic        rstb,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // CTRL
    output logic        enable,
    output logic        external,
    output logic        long,
    output logic [2:0]  tap,
    output logic        cal_enable,
    output logic        background,

    // TIMEOUT and CAL_INTERVAL
    output logic [6:0]  limit,
    output logic [15:0] interval,

    // CODES and STATUS
    input  logic [3:0]  pu,
    input  logic [3:0]  pd,
    input  logic [3:0]  apu,
    input  logic [3:0]  bpd,
    input  logic [2:0]  state,
    input  logic        done,
    input  logic        cal_timeout,
    input  logic        flag_pu,
    input  logic        flag_pd
);

    localparam logic [2:0] CTRL         = 3'd0;
    localparam logic [2:0] CODES        = 3'd1;
    localparam logic [2:0] STATUS       = 3'd2;
    localparam logic [2:0] TIMEOUT      = 3'd3;
    localparam logic [2:0] CAL_INTERVAL = 3'd4;

    // Writes
    always_ff @(posedge clk or negedge rstb)
        if (!rstb) begin
            enable     <= 1'b1;
            external   <= 1'b0;
            long       <= 1'b0;
            tap        <= 3'd0;
            cal_enable <= 1'b1;
            background <= 1'b1;
            limit      <= 7'd64;
            interval   <= 16'd1024;
        end else if (we) begin
            case (addr)
                CTRL: begin
                    enable     <= wdata[0];
                    external   <= wdata[1];
                    long       <= wdata[2];
                    // settings above 4 are taken as 4
                    tap        <= (wdata[5:3] > 3'd4) ? 3'd4 : wdata[5:3];
                    cal_enable <= wdata[6];
                    background <= wdata[7];
                end
                TIMEOUT:      limit    <= wdata[6:0];
                CAL_INTERVAL: interval <= wdata;
                default: ;
            endcase
        end

    // Reads are registered, so rdata follows addr one word later. The host's
    // 3 ns at each end of a combinational read leave too little of a 6.4 ns
    // word for the read mux.
    always_ff @(posedge clk or negedge rstb)
        if (!rstb)
            rdata <= 16'd0;
        else
            case (addr)
                CTRL:         rdata <= {8'd0, background, cal_enable, tap, long, external, enable};
                CODES:        rdata <= {bpd, apu, pd, pu};
                STATUS:       rdata <= {9'd0, flag_pd, flag_pu, cal_timeout, done, state};
                TIMEOUT:      rdata <= {9'd0, limit};
                CAL_INTERVAL: rdata <= interval;
                default:      rdata <= 16'd0;
            endcase

endmodule
