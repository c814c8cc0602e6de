`timescale 1ns / 1fs

module model_histogram #(
    parameter real CURRENT_RATIO_A = 16.0,
    parameter real CURRENT_RATIO_B = 8.0,
    parameter real CAP_RATIO = 4.0,
    parameter real CURVATURE = 0.0,
    parameter real OFFSET = 0.0,
    parameter real SLOW_CURRENT = 250.0e-9,
    parameter real HOLD_CAP = 1.2e-12,
    parameter int RANGE_B = 0,
    parameter int HITS = 65536,
    parameter int SEED = 1
);

    localparam real TCK = 6.25;
    // one period of the arm edge, clk80 in range A and clk40 in range B
    localparam real WINDOW = RANGE_B ? 4.0 * TCK : 2.0 * TCK;
    localparam real SLOT = WINDOW / HITS;
    localparam int SETTLE_CYCLES = (RANGE_B ? 4 : 2) + 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_b = RANGE_B[0];
    logic       hit = 1'b0;
    logic       hit_q, cmp_out;
    logic       hit_clear_n, stop_en, rst_tac, smp, rd, clk_cmp, range_q, valid, busy;
    logic [7:0] code;

    bustac_ctrl logic_under_test (.*);

    bustac_model #(
        .CURRENT_RATIO_A(CURRENT_RATIO_A),
        .CURRENT_RATIO_B(CURRENT_RATIO_B),
        .CAP_RATIO(CAP_RATIO),
        .CURVATURE(CURVATURE),
        .OFFSET(OFFSET),
        .SLOW_CURRENT(SLOW_CURRENT),
        .HOLD_CAP(HOLD_CAP)
    ) analog (
        .hit(hit),
        .clk160(clk),
        .hit_clear_n(hit_clear_n),
        .stop_en(stop_en),
        .range_q(range_q),
        .rst(rst_tac),
        .smp(smp),
        .rd(rd),
        .clk_cmp(clk_cmp),
        .hit_q(hit_q),
        .cmp_out(cmp_out)
    );

    always #(TCK / 2.0) clk = !clk;

    int counts[256];
    int refused = 0;
    int draw = SEED;
    string path;

    // uniform in [0, 1) from the standard's seeded generator
    function automatic real uniform();
        return real'($random(draw) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    initial begin
        int slot;
        int waited;
        int file;
        real origin;
        real start;

        if (!$value$plusargs("histogram=%s", path)) begin
            $display("error: no +histogram=FILE given");
            $finish(1);
        end
        foreach (counts[index]) counts[index] = 0;

        repeat (24) @(posedge clk);
        #1 rst_n = 1'b1;
        @(posedge clk);
        origin = $realtime;

        // one hit in each slot of the arm period; the period is counted from a clk edge after reset, because
        // the arm edges keep their phase to it while the length of a conversion varies
        slot = 0;
        while (slot < HITS) begin
            @(posedge clk);
            #0.5;
            if (busy) continue;
            start = origin + WINDOW * $ceil(($realtime - origin) / WINDOW);
            #(start - $realtime + (slot + uniform()) * SLOT);
            hit = 1'b1;
            #2 hit = 1'b0;

            waited = 0;
            while (!rd && waited < SETTLE_CYCLES) begin
                @(posedge clk);
                waited++;
            end
            if (!rd) begin
                refused++;
                continue;
            end

            @(negedge rd);
            #0.5;
            if (valid) counts[code]++;
            else counts[255]++;
            slot++;
        end

        file = $fopen(path, "w");
        if (file == 0) begin
            $display("error: cannot write %s", path);
            $finish(1);
        end
        $fdisplay(file, "# range %s, %0d hits, %0d refused and repeated", RANGE_B ? "b" : "a", HITS, refused);
        foreach (counts[index]) $fdisplay(file, "%0d %0d", index, counts[index]);
        $fclose(file);
        $display("hits = %0d", HITS);
        $display("refused = %0d", refused);
        $finish;
    end

endmodule
