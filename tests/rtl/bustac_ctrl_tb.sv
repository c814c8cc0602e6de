`timescale 1ns / 1ps

module bustac_ctrl_tb;

    localparam real TCK = 6.25;
    localparam real LSB_A = TCK / 64.0;
    localparam real T_LIMIT = 1400.0;
    localparam int REFRESH_PERIOD = 512;
    localparam int REFRESH_CYCLES = 4;
    localparam int REFRESH_LEAD = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       hit = 1'b0;
    logic       range_b = 1'b0;
    logic       cmp_out = 1'b0;
    logic       ramp_on, rst_tac, smp, rd, clk_cmp, range_q, valid, busy;
    logic [7:0] code;

    int passed = 0;
    int failed = 0;
    int unknowns = 0;

    bustac_ctrl dut (.*);

    always #(TCK / 2.0) clk = !clk;

    // sequence timing
    real t_rise = 0.0;
    real t_fall = 0.0;
    real t_hold = 0.0;
    real t_rundown = 0.0;
    real t_first_clock = 0.0;
    real t_clock_rise = 0.0;
    real t_last_clock = 0.0;
    int  short_pulses = 0;

    real t_reset = 0.0;
    real t_rearm = 0.0;
    real t_sample = 0.0;
    bit  fall_range = 0;

    always @(posedge ramp_on) t_rise = $realtime;
    always @(negedge ramp_on) begin
        t_fall = $realtime;
        fall_range = range_q;
    end
    always @(negedge smp) t_hold = $realtime;
    always @(posedge smp) t_sample = $realtime;
    always @(posedge rd) t_rundown = $realtime;
    always @(posedge rst_tac) t_reset = $realtime;
    always @(negedge rst_tac) t_rearm = $realtime;

    always @(posedge clk_cmp) begin
        if (t_first_clock < t_rundown) t_first_clock = $realtime;
        t_clock_rise = $realtime;
        t_last_clock = $realtime;
    end

    // every clk_cmp pulse must be a whole clk high phase
    always @(negedge clk_cmp)
        if ($realtime - t_clock_rise < TCK / 2.0 - 0.01) short_pulses++;

    // behavioural comparator
    real offset_ns = 0.0;
    bit  keep_stale = 0;
    bit  never_fire = 0;

    always @(posedge clk_cmp) begin
        real ratio;
        ratio = range_q ? 32.0 : 64.0;
        if (!never_fire && $realtime - t_rundown >= ratio * (t_fall - t_rise) + offset_ns)
            cmp_out <= #1 1'b1;
        else
            cmp_out <= #1 1'b0;
    end

    // the comparator clears itself 40 ns after its clock stops
    always begin
        #5;
        if (!keep_stale && $realtime - t_last_clock > 40.0) cmp_out = 1'b0;
    end

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    task automatic check_known(input string when);
        if ((^{ramp_on, rst_tac, smp, rd, clk_cmp, range_q, code, valid, busy}) === 1'bx) unknowns++;
        check((^{ramp_on, rst_tac, smp, rd, clk_cmp, range_q, code, valid, busy}) !== 1'bx,
              $sformatf("outputs known %s: %b", when,
                        {ramp_on, rst_tac, smp, rd, clk_cmp, range_q, code, valid, busy}));
    endtask

    // armed, and far enough from the next refresh for a hit in the next few cycles
    task automatic wait_armed();
        int cycles = 0;
        while ((busy || rst_tac || $realtime - t_rearm > (REFRESH_PERIOD - 12) * TCK) && cycles < 3000) begin
            @(posedge clk);
            cycles++;
        end
        repeat (2) @(posedge clk);
    endtask

    // one hit at a delay after a clk edge, returning the code, valid and the ramp time
    task automatic convert(input real delay, output logic [7:0] result, output logic result_valid,
                           output real ramp_ns, output real time_ns);
        real t_hit;
        int cycles = 0;
        wait_armed();
        @(posedge clk);
        #(delay);
        t_hit = $realtime;
        hit = 1'b1;
        #2 hit = 1'b0;
        while (!rst_tac && cycles < 400) begin
            @(posedge clk);
            cycles++;
        end
        #0.1;
        result = code;
        result_valid = valid;
        ramp_ns = t_fall - t_rise;
        time_ns = $realtime - t_hit;
        check(t_rise >= t_hit - 0.001, "ramp_on rises with the hit");
        check(t_hold - t_fall > 4.0 * TCK - 0.01 && t_hold - t_fall < 4.0 * TCK + 0.01, "smp falls at c4");
        check(t_rundown - t_fall > 5.0 * TCK - 0.01 && t_rundown - t_fall < 5.0 * TCK + 0.01, "rd rises at c5");
        check(t_first_clock - t_fall > 6.0 * TCK - 0.01 && t_first_clock - t_fall < 6.0 * TCK + 0.01,
              "clk_cmp starts at c6");
    endtask

    task automatic sweep(input int hits);
        logic [7:0] result;
        logic result_valid;
        real ramp_ns, time_ns, t_min, lsb, span;
        int expected;
        t_min = range_q ? 2.0 * TCK : TCK;
        lsb = range_q ? 2.0 * LSB_A : LSB_A;
        span = 2.0 * t_min;
        for (int i = 0; i < hits; i++) begin
            convert(0.05 + span * i / hits, result, result_valid, ramp_ns, time_ns);
            expected = $floor((ramp_ns - t_min) / lsb) + 16;
            check(ramp_ns > t_min - 0.001 && ramp_ns < 3.0 * t_min + 0.001,
                  $sformatf("ramp %0.3f ns inside the range (range_q %0d)", ramp_ns, range_q));
            check(result_valid, $sformatf("valid after a %0.3f ns ramp", ramp_ns));
            check(result >= expected - 1 && result <= expected + 1,
                  $sformatf("code %0d for a %0.3f ns ramp, expected %0d", result, ramp_ns, expected));
            check(time_ns <= T_LIMIT, $sformatf("conversion time %0.1f ns", time_ns));
        end
    endtask

    // a negative delay would wrap, so a time already passed returns at once
    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    function automatic bit near(input real value, input real target);
        return value > target - 0.01 && value < target + 0.01;
    endfunction

    // clk edges since the last stop edge, modulo the stop period (2 in range A, 4 in range B)
    function automatic int stop_phase(input real t);
        int period = range_q ? 4 : 2;
        return $rtoi($floor((t - t_fall) / TCK + 0.5)) % period;
    endfunction

    function automatic int arm_phase();
        return range_q ? 2 : 1;
    endfunction

    task automatic check_code(input string label);
        real t_min, lsb, ramp;
        int expected;
        t_min = range_q ? 2.0 * TCK : TCK;
        lsb = range_q ? 2.0 * LSB_A : LSB_A;
        ramp = t_fall - t_rise;
        expected = $floor((ramp - t_min) / lsb) + 16;
        check(valid && code >= expected - 1 && code <= expected + 1,
              $sformatf("%s: code %0d valid %0d for a %0.3f ns ramp, expected %0d",
                        label, code, valid, ramp, expected));
    endtask

    // conversions until the next refresh falls on the wanted stop phase
    task automatic align_refresh(input int target);
        logic [7:0] result;
        logic result_valid;
        real ramp_ns, time_ns;
        int tries = 0;
        wait_armed();
        while ((fall_range != range_q || stop_phase(t_rearm) != target) && tries < 24) begin
            convert(0.3 + 0.41 * tries, result, result_valid, ramp_ns, time_ns);
            wait_armed();
            tries++;
        end
        check(fall_range == range_q && stop_phase(t_rearm) == target,
              $sformatf("refresh aligned to stop phase %0d (range_q %0d)", target, range_q));
    endtask

    // one hit at an offset from a clk edge counted from the refresh start, in a fresh idle period
    task automatic refresh_hit(input int cycle, input real offset, input string label);
        real t_start, t_hit, t_rise_before;
        string where;
        bit early, late;
        t_start = t_rearm + REFRESH_PERIOD * TCK;
        t_hit = t_start + cycle * TCK + offset;
        early = cycle < -REFRESH_LEAD;
        late = cycle >= REFRESH_CYCLES;
        where = $sformatf("%s, hit %0.2f ns from the refresh start (stop phase %0d, range_q %0d)",
                          label, t_hit - t_start, stop_phase(t_start), range_q);
        t_rise_before = t_rise;
        wait_until(t_hit);
        hit = 1'b1;
        #0.1;
        if (late) begin
            check(near(t_reset, t_start) && near(t_rearm, t_start + REFRESH_CYCLES * TCK),
                  {where, ": refresh before the hit"});
            check(ramp_on, {where, ": hit taken after re-arm"});
        end else if (!early) begin
            check(busy && !ramp_on, {where, ": hit refused"});
        end
        #1.9 hit = 1'b0;

        if (early || late) begin
            wait (rst_tac);
            #0.1;
            check(near(t_rise, t_hit), {where, ": ramp_on rises with the hit"});
            check(t_reset > t_fall + 7.0 * TCK - 0.01, {where, ": no refresh during the conversion"});
            check(near(t_hold - t_fall, 4.0 * TCK), {where, ": smp falls at c4"});
            check_code(where);
        end else begin
            wait_until(t_start + (REFRESH_CYCLES + 1) * TCK);
            check(t_rise == t_rise_before, {where, ": no ramp"});
            check(near(t_reset, t_start) && near(t_hold, t_start), {where, ": refresh starts on time"});
            check(near(t_rearm, t_start + REFRESH_CYCLES * TCK) && near(t_sample, t_rearm) && !rst_tac && smp,
                  {where, ": re-armed after the refresh"});
        end
    endtask

    // every offset in each clk cycle around the refresh, at every stop phase of the range
    task automatic refresh_sweep();
        real offsets[5] = '{0.3, 1.5, 3.0, 4.5, 5.9};
        int last_arm;
        for (int phase = 0; phase < (range_q ? 4 : 2); phase++) begin
            for (int cycle = -REFRESH_LEAD - 3; cycle <= REFRESH_CYCLES; cycle++) begin
                foreach (offsets[i]) begin
                    align_refresh(phase);
                    refresh_hit(cycle, offsets[i], "refresh sweep");
                end
            end

            // 3 ns after the last arm edge (clk80 or clk40 falling) ahead of the lead
            align_refresh(phase);
            last_arm = -REFRESH_LEAD - 1;
            while ((phase + last_arm + 8) % (range_q ? 4 : 2) != arm_phase()) last_arm--;
            refresh_hit(last_arm, 3.0, "hit 3 ns after the last arm edge");
        end
    endtask

    logic [7:0] result;
    logic result_valid;
    real ramp_ns, time_ns;
    real t_release;
    real t_armed;
    real t_previous;

    initial begin
        // reset
        rst_n = 1'b0;
        #3;
        check_known("during reset");
        #50 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        check_known("after reset");
        wait_armed();
        check_known("when armed");
        check(smp && !rst_tac && !rd && !ramp_on && !busy, "armed state after reset");

        // range A
        sweep(37);

        // an idle range change refuses hits, refreshes at once and blanks until the bias settles
        range_b = 1'b1;
        repeat (3) @(posedge clk);
        #1.0;
        check(busy, "busy as soon as the range request differs");
        hit = 1'b1;
        #2 hit = 1'b0;
        repeat (40) @(posedge clk);
        check(t_rise < $realtime - 40.0 * TCK, "a hit right after the range change is refused");
        check(range_q, "range_q follows range_b at the refresh");
        check(busy, "busy while the bias settles");
        repeat (900) @(posedge clk);
        hit = 1'b1;
        #2 hit = 1'b0;
        #20;
        check(t_rise < $realtime - 900.0 * TCK, "a hit during the blanking is refused");
        wait_armed();
        check(range_q && !busy, "armed in range B after the blanking");
        sweep(37);

        // back to range A
        range_b = 1'b0;
        convert(3.0, result, result_valid, ramp_ns, time_ns);
        wait_armed();
        check(!range_q, "range_q back to A");

        // a decision left high from the last conversion
        keep_stale = 1;
        convert(4.0, result, result_valid, ramp_ns, time_ns);
        keep_stale = 1;
        convert(7.3, result, result_valid, ramp_ns, time_ns);
        check(result_valid && result == $floor((ramp_ns - TCK) / LSB_A) + 16 ||
              result_valid && result == $floor((ramp_ns - TCK) / LSB_A) + 15 ||
              result_valid && result == $floor((ramp_ns - TCK) / LSB_A) + 17,
              $sformatf("stale decision ignored, code %0d", result));
        keep_stale = 0;

        // saturation above and below
        never_fire = 1;
        convert(5.0, result, result_valid, ramp_ns, time_ns);
        check(result == 8'd255 && !result_valid, "no decision gives 255 with valid low");
        check(time_ns <= 1400.0, $sformatf("a saturated conversion ends within 1.4 us, took %0.1f ns", time_ns));
        never_fire = 0;
        offset_ns = -1000.0;
        convert(5.0, result, result_valid, ramp_ns, time_ns);
        check(result == 8'd255 && !result_valid, "early decision gives 255 with valid low");
        offset_ns = 0.0;

        // a second hit during a conversion is refused
        wait_armed();
        @(posedge clk);
        #1.3 hit = 1'b1;
        #2 hit = 1'b0;
        #40;
        check(busy, "busy during a conversion");
        hit = 1'b1;
        #2 hit = 1'b0;
        wait (rst_tac);
        #0.1;
        check(valid && code == $floor((t_fall - t_rise - TCK) / LSB_A) + 16 ||
              valid && code == $floor((t_fall - t_rise - TCK) / LSB_A) + 15 ||
              valid && code == $floor((t_fall - t_rise - TCK) / LSB_A) + 17,
              $sformatf("refused hit leaves code %0d", code));
        wait_armed();
        check(!busy, "busy low when armed again");

        // reset in the middle of a conversion
        @(posedge clk);
        #2 hit = 1'b1;
        #2 hit = 1'b0;
        #60 rst_n = 1'b0;
        #1;
        check_known("reset during a conversion");
        check(!ramp_on && !rd, "reset stops the conversion");
        #10;
        check(!clk_cmp, "clk_cmp stops in reset");
        #10 rst_n = 1'b1;
        wait_armed();
        sweep(5);

        // a reset in range B settles there, with no blanking after the release
        range_b = 1'b1;
        rst_n = 1'b0;
        #1;
        check_known("reset into range B");
        check(range_q, "range_q follows range_b in reset");
        range_b = 1'b0;
        #1;
        check(!range_q, "range_q follows range_b back to A in reset");
        range_b = 1'b1;
        repeat (6) @(posedge clk);
        check(range_q, "range_q high before the release");
        t_release = $realtime;
        rst_n = 1'b1;
        wait_armed();
        check($realtime - t_release < 30.0 * TCK,
              $sformatf("armed in range B %0.1f ns after the release", $realtime - t_release));
        check(range_q && !busy, "armed in range B without blanking");
        sweep(5);

        // refreshes in range B, then in range A
        refresh_sweep();
        range_b = 1'b0;
        wait_armed();
        check(!range_q && !busy, "armed in range A after the blanking");
        refresh_sweep();

        // refresh period and length while idle
        align_refresh(0);
        t_armed = t_rearm;
        wait_until(t_armed + (REFRESH_PERIOD - REFRESH_LEAD - 0.5) * TCK);
        check(!busy && !rst_tac && smp, "idle and armed until hit_en falls");
        #(TCK);
        check(busy && !rst_tac && smp, "busy from hit_en falling to the refresh");
        for (int i = 0; i < 3; i++) begin
            t_previous = t_rearm;
            wait (rst_tac);
            check(near(t_reset - t_previous, REFRESH_PERIOD * TCK),
                  $sformatf("refresh %0.2f ns after re-arm", t_reset - t_previous));
            check(near(t_hold, t_reset), "smp falls with rst_tac");
            #(TCK);
            check(busy && rst_tac && !smp && !rd && !ramp_on && !clk_cmp, "outputs during a refresh");
            wait (!rst_tac);
            #0.1;
            check(near(t_rearm - t_reset, REFRESH_CYCLES * TCK),
                  $sformatf("refresh lasts %0.2f ns", t_rearm - t_reset));
            check(near(t_sample, t_rearm), "smp rises at re-arm");
            check(!busy, "busy low at re-arm");
        end
        check(t_last_clock < t_armed, "no clk_cmp during idle refreshes");

        // a hit right after re-arm from a refresh
        #0.2;
        hit = 1'b1;
        #2 hit = 1'b0;
        wait (rst_tac);
        #0.1;
        check(near(t_rise, t_rearm + 0.3), "hit 0.3 ns after re-arm starts a ramp");
        check_code("hit right after re-arm");

        // reset during a refresh
        wait_armed();
        t_armed = t_rearm;
        wait_until(t_armed + (REFRESH_PERIOD + 1.5) * TCK);
        check(rst_tac && !smp, "in a refresh before the reset");
        rst_n = 1'b0;
        #1;
        check_known("reset during a refresh");
        check(rst_tac && !ramp_on && !rd && !clk_cmp, "reset holds the integrator in reset");
        #20 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        check_known("after a reset during a refresh");
        wait_armed();
        check(!busy && smp && !rst_tac, "armed after a reset during a refresh");
        sweep(3);

        check(short_pulses == 0, $sformatf("%0d short clk_cmp pulses", short_pulses));

        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "bustac_ctrl_tb failed");
        $finish;
    end

    initial begin
        #10000000;
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "bustac_ctrl_tb timed out");
    end

endmodule
