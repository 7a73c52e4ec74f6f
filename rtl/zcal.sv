// =============================================================================
// zcal.sv                  Impedance searches and applied codes
// =============================================================================

module zcal (
    input  logic       clk,
    input  logic       rstb,
    input  logic       tick,
    input  logic       cmp,
    input  logic       start,
    input  logic       start_side,  // 0 pull-up on replica A, 1 pull-down on replica B
    input  logic       direct,      // bring-up: a result becomes the target at once
    input  logic [6:0] limit,

    output logic [3:0] apu,
    output logic       ahalf,
    output logic [3:0] bpd,
    output logic       bhalf,
    output logic       calsel,
    output logic [3:0] pu,
    output logic [3:0] pd,
    output logic [3:0] target_pu,
    output logic [3:0] target_pd,
    output logic       busy,
    output logic       done,
    output logic       flag_pu,
    output logic       flag_pd,
    output logic       settled
);

    logic       side;
    logic [1:0] votes;
    logic [2:0] highs;
    logic [6:0] decisions;
    logic       first;
    logic       last_weak;
    logic       halving;
    logic [3:0] previous_pu;
    logic [3:0] previous_pd;
    logic       valid_pu;
    logic       valid_pd;

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------

    logic       sample_weak;
    logic [2:0] ones;
    logic       too_weak;
    logic [3:0] code;
    logic       flip;
    logic [3:0] report;
    logic       end_code;
    logic [6:0] count;
    logic       timed_out;
    logic       agreed;

    // The pull-up is weak while calpad sits below vref, the pull-down while
    // calmid sits above it, so the two searches step in opposite senses.
    // Three or four weak strobes of four make a weak decision, and a two-two
    // split counts as strong.
    assign sample_weak = side ? cmp : ~cmp;
    assign ones        = highs + {2'd0, sample_weak};
    assign too_weak    = (ones >= 3'd3);
    assign code        = side ? bpd : apu;
    assign flip        = !first && (too_weak != last_weak);
    assign report      = too_weak ? code + 4'd1 : code;
    assign end_code    = (report == 4'd0) || (report == 4'd15);
    assign count       = decisions + 7'd1;
    assign timed_out   = (too_weak && code == 4'd15) || (!too_weak && code == 4'd0) || (count >= limit);
    assign agreed      = side ? (valid_pd && previous_pd == report) : (valid_pu && previous_pu == report);

    assign settled = (flag_pu || pu == target_pu) && (flag_pu || flag_pd || pd == target_pd);

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rstb)
        if (!rstb) begin
            busy        <= 1'b0;
            done        <= 1'b0;
            side        <= 1'b0;
            calsel      <= 1'b0;
            votes       <= 2'd0;
            highs       <= 3'd0;
            decisions   <= 7'd0;
            first       <= 1'b1;
            last_weak   <= 1'b0;
            halving     <= 1'b0;
            apu         <= 4'd7;
            bpd         <= 4'd7;
            ahalf       <= 1'b0;
            bhalf       <= 1'b0;
            flag_pu     <= 1'b0;
            flag_pd     <= 1'b0;
            previous_pu <= 4'd7;
            previous_pd <= 4'd7;
            valid_pu    <= 1'b0;
            valid_pd    <= 1'b0;
            target_pu   <= 4'd7;
            target_pd   <= 4'd7;
        end else begin
            done <= 1'b0;

            if (!busy) begin
                if (start && tick) begin
                    busy      <= 1'b1;
                    side      <= start_side;
                    calsel    <= start_side;
                    votes     <= 2'd0;
                    highs     <= 3'd0;
                    decisions <= 7'd0;
                    first     <= 1'b1;
                    halving   <= 1'b0;
                    if (start_side) bpd <= pd;
                    else            apu <= pu;
                end
            end else if (tick) begin
                if (votes != 2'd3) begin
                    votes <= votes + 2'd1;
                    highs <= ones;
                end else begin
                    votes     <= 2'd0;
                    highs     <= 3'd0;
                    first     <= 1'b0;
                    last_weak <= too_weak;

                    if (halving) begin
                        // half-weight decision at the lower code of the flip
                        busy  <= 1'b0;
                        done  <= 1'b1;
                        ahalf <= 1'b0;
                        bhalf <= 1'b0;
                        if (side) begin
                            flag_pd     <= end_code;
                            valid_pd    <= !end_code;
                            previous_pd <= report;
                            if (!end_code && (direct || agreed)) target_pd <= report;
                        end else begin
                            flag_pu     <= end_code;
                            valid_pu    <= !end_code;
                            previous_pu <= report;
                            if (!end_code && (direct || agreed)) target_pu <= report;
                        end
                    end else if (flip) begin
                        halving <= 1'b1;
                        if (side) begin
                            bpd   <= too_weak ? bpd : bpd - 4'd1;
                            bhalf <= 1'b1;
                        end else begin
                            apu   <= too_weak ? apu : apu - 4'd1;
                            ahalf <= 1'b1;
                        end
                    end else begin
                        decisions <= count;
                        if (timed_out) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            if (side) begin
                                flag_pd  <= 1'b1;
                                valid_pd <= 1'b0;
                            end else begin
                                flag_pu  <= 1'b1;
                                valid_pu <= 1'b0;
                            end
                        end else if (side) begin
                            bpd <= too_weak ? bpd + 4'd1 : bpd - 4'd1;
                        end else begin
                            apu <= too_weak ? apu + 4'd1 : apu - 4'd1;
                        end
                    end
                end
            end
        end

    // ------------------------------------------------------------------------
    // Applied codes
    // ------------------------------------------------------------------------

    // One LSB a word toward the target. Both codes hold while the pull-up
    // flag is set, and the pull-down code also while its own flag is set.
    always_ff @(posedge clk or negedge rstb)
        if (!rstb) begin
            pu <= 4'd7;
            pd <= 4'd7;
        end else begin
            if (!flag_pu) begin
                if (pu < target_pu)      pu <= pu + 4'd1;
                else if (pu > target_pu) pu <= pu - 4'd1;
            end
            if (!flag_pu && !flag_pd) begin
                if (pd < target_pd)      pd <= pd + 4'd1;
                else if (pd > target_pd) pd <= pd - 4'd1;
            end
        end

endmodule
