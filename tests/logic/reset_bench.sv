// =============================================================================
// reset_bench.sv           Unknown outputs of the logic after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_bench;

    logic        clkb = 1'b0;
    logic        rstb;
    logic        cmp_out = 1'b0;
    logic [15:0] word = 16'h0000;
    logic [2:0]  reg_addr = 3'd0;
    logic [15:0] reg_wdata = 16'h0000;
    logic        reg_we = 1'b0;
    logic        running = 1'b0;

    logic [15:0] reg_rdata;
    logic        word_clk;
    logic [7:0]  dm, dp;
    logic [3:0]  pu, pd, post, apu, bpu, bpd;
    logic        en, ahalf, bhalf, calsel, cmp_clk, rep_en, cal_timeout;

    int unknowns = 0;
    int samples = 0;

    kazel_logic dut (.*);

    always #2 if (running) clkb = ~clkb;

    // Every output bit, x or z, counted once a sample
    task automatic sample(input string when);
        logic [63:0] outputs;
        outputs = {reg_rdata, word_clk, dm, dp, pu, pd, post, apu, bpu, bpd,
                   en, ahalf, bhalf, calsel, cmp_clk, rep_en, cal_timeout};
        samples++;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) begin
                unknowns++;
                if (unknowns <= 10) $display("# unknown output bit %0d %s at %0t", i, when, $time);
            end
    endtask

    initial begin
        // Reset held with clkb stopped, as clkbuf holds it. rstb starts unknown
        // and is driven low, so the flops see the edge that their reset waits for.
        rstb = 1'b0;
        #10 sample("in reset, clkb stopped");
        for (int a = 0; a < 8; a++) begin
            reg_addr = a[2:0];
            #1 sample("in reset, each register address");
        end

        // clkb running, reset still low
        running = 1'b1;
        repeat (8) @(negedge clkb) sample("in reset, clkb running");

        // release between clkb edges, then run past the first strobes
        rstb = 1'b1;
        for (int k = 0; k < 400; k++) begin
            @(negedge clkb);
            reg_addr = k[2:0];
            cmp_out  = k[5];
            sample("after reset");
        end

        $display("# %0d samples of %0d output bits", samples, 64);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset test done");
        $finish;
    end

endmodule
