// =============================================================================
// kazel_logic.sv           KAZEL transmitter logic, top level
// =============================================================================

module kazel_logic (
    input  logic        clkb,
    input  logic        rstb,
    input  logic        cmp_out,
    input  logic [15:0] word,

    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic        word_clk,
    output logic [7:0]  dm,
    output logic [7:0]  dp,
    output logic [3:0]  pu,
    output logic [3:0]  pd,
    output logic [3:0]  post,
    output logic        en,
    output logic [3:0]  apu,
    output logic        ahalf,
    output logic [3:0]  bpu,
    output logic [3:0]  bpd,
    output logic        bhalf,
    output logic        calsel,
    output logic        cmp_clk,
    output logic        rep_en,
    output logic        cal_timeout
);

    logic        clkw;
    logic        phase;
    logic        tick;
    logic        cmp;

    logic        enable;
    logic        external;
    logic        long;
    logic [2:0]  tap;
    logic        cal_enable;
    logic        background;
    logic [6:0]  limit;
    logic [15:0] interval;

    logic [2:0]  state;
    logic        start;
    logic        side;
    logic        direct;
    logic        busy;
    logic        done;
    logic        settled;
    logic        rep_en_next;
    logic        flag_pu;
    logic        flag_pd;

    logic [15:0] pattern;
    logic [15:0] word_in;
    logic [15:0] data;
    logic        hold;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    clocks clocks (
        .clkb    (clkb),
        .rstb    (rstb),
        .gate    (rep_en_next),
        .clkw    (clkw),
        .phase   (phase),
        .cmp_clk (cmp_clk),
        .tick    (tick)
    );

    assign word_clk = clkw;

    // ------------------------------------------------------------------------
    // Data path
    // ------------------------------------------------------------------------

    prbs prbs (
        .clk  (clkw),
        .rstb (rstb),
        .long (long),
        .bits (pattern)
    );

    always_ff @(posedge clkw or negedge rstb)
        if (!rstb) begin
            word_in <= 16'd0;
            data    <= 16'd0;
        end else begin
            word_in <= word;
            data    <= external ? word_in : pattern;
        end

    // The post byte idles at zero while the tap is 0. The tap register leads
    // post by one word, so dp is again the main stream one bit late two bytes
    // before ctlreg turns a post segment on, which covers the slice's
    // latency, and it stops only with the byte at which ctlreg turns the
    // last one off.
    assign hold = (tap == 3'd0) && (post == 4'b0000);

    ser16to8 ser16to8 (
        .clkb  (clkb),
        .rstb  (rstb),
        .phase (phase),
        .word  (data),
        .hold  (hold),
        .dm    (dm),
        .dp    (dp)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    regs regs (
        .clk         (clkw),
        .rstb        (rstb),
        .addr        (reg_addr),
        .wdata       (reg_wdata),
        .we          (reg_we),
        .rdata       (reg_rdata),
        .enable      (enable),
        .external    (external),
        .long        (long),
        .tap         (tap),
        .cal_enable  (cal_enable),
        .background  (background),
        .limit       (limit),
        .interval    (interval),
        .pu          (pu),
        .pd          (pd),
        .apu         (apu),
        .bpd         (bpd),
        .state       (state),
        .done        (state == 3'd5),
        .cal_timeout (cal_timeout),
        .flag_pu     (flag_pu),
        .flag_pd     (flag_pd)
    );

    // Tap setting as a thermometer on segments 8 to 11
    always_ff @(posedge clkw or negedge rstb)
        if (!rstb) post <= 4'b0000;
        else       post <= 4'b1111 >> (3'd4 - tap);

    // ------------------------------------------------------------------------
    // Calibration
    // ------------------------------------------------------------------------

    synchroniser synchroniser (
        .clk  (clkw),
        .rstb (rstb),
        .d    (cmp_out),
        .q    (cmp)
    );

    zcal zcal (
        .clk        (clkw),
        .rstb       (rstb),
        .tick       (tick),
        .cmp        (cmp),
        .start      (start),
        .start_side (side),
        .direct     (direct),
        .limit      (limit),
        .apu        (apu),
        .ahalf      (ahalf),
        .bpd        (bpd),
        .bhalf      (bhalf),
        .calsel     (calsel),
        .pu         (pu),
        .pd         (pd),
        .target_pu  (),
        .target_pd  (),
        .busy       (busy),
        .done       (done),
        .flag_pu    (flag_pu),
        .flag_pd    (flag_pd),
        .settled    (settled)
    );

    sequencer sequencer (
        .clk         (clkw),
        .rstb        (rstb),
        .tick        (tick),
        .enable      (enable),
        .cal_enable  (cal_enable),
        .background  (background),
        .interval    (interval),
        .busy        (busy),
        .done        (done),
        .settled     (settled),
        .flag_pu     (flag_pu),
        .flag_pd     (flag_pd),
        .state       (state),
        .start       (start),
        .side        (side),
        .direct      (direct),
        .en          (en),
        .rep_en      (rep_en),
        .rep_en_next (rep_en_next)
    );

    // Replica B's pull-up always carries the applied code, so the pull-down
    // can never follow a failed pull-up search.
    assign bpu = pu;

    assign cal_timeout = flag_pu | flag_pd;

endmodule
