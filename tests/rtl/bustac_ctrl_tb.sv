`timescale 1ns / 1ps

module bustac_ctrl_tb;

    localparam real TCK = 6.25;
    localparam real HIT_DELAY = 0.45;
    localparam real HIT_WIDTH = 2.0;
    localparam real T_LIMIT = 1400.0;
    localparam int N0 = 49;
    localparam int REFRESH_PERIOD = 512;
    localparam int REFRESH_CYCLES = 16;
    localparam int REFRESH_LEAD = 3;
    localparam int BLANK_CYCLES = 1024;
    localparam int PRINT_LIMIT = 1000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       range_b = 1'b0;
    logic       hit = 1'b0;
    logic       hit_q, cmp_out;
    logic       hit_clear_n, stop_en, rst_tac, smp, rd, clk_cmp, range_q, valid, busy;
    logic [7:0] code;

    // the comparator reaches the logic through this net, which the fault cases force
    wire decision = cmp_out;

    bustac_ctrl dut (
        .clk,
        .rst_n,
        .range_b,
        .hit_q,
        .cmp_out(decision),
        .hit_clear_n,
        .stop_en,
        .rst_tac,
        .smp,
        .rd,
        .clk_cmp,
        .range_q,
        .code,
        .valid,
        .busy
    );

    bustac_model #(.HIT_DELAY(HIT_DELAY)) macro (
        .hit,
        .clk160(clk),
        .hit_clear_n,
        .stop_en,
        .range_q,
        .rst(rst_tac),
        .smp,
        .rd,
        .clk_cmp,
        .hit_q,
        .cmp_out
    );

    always #(TCK / 2.0) clk = !clk;

    int checks = 0;
    int failures = 0;
    int reset_unknowns = 0;
    int seed = 20261;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= PRINT_LIMIT) $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input real value, input real target);
        return value > target - 0.002 && value < target + 0.002;
    endfunction

    // a negative delay would wrap, so a time already passed returns at once
    task automatic wait_until(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
    endfunction

    // clock edges and dividers

    function automatic real edge_time(input int k);
        return (k + 0.5) * TCK;
    endfunction

    function automatic int edge_after(input real t);
        return $rtoi($ceil(t / TCK - 0.5 - 1.0e-6));
    endfunction

    // clk80 and clk40 are low at the reset release and count clk edges from there
    int first_edge = 0;
    always @(posedge rst_n) first_edge = edge_after($realtime);

    function automatic int divider(input int k);
        return (k - first_edge + 1) % 4;
    endfunction

    // arm on the clk80 (clk40) falling edge, stop on the next rising edge
    function automatic bit arm_edge(input int k, input bit range);
        return range ? divider(k) == 0 : divider(k) % 2 == 0;
    endfunction

    function automatic bit stop_edge(input int k, input bit range);
        return range ? divider(k) == 2 : divider(k) % 2 == 1;
    endfunction

    function automatic int arm_cycles(input bit range);
        return range ? 4 : 2;
    endfunction

    // hit_q reaches the arm flop HIT_DELAY after the hit
    function automatic int stop_for(input real t_hit, input bit range);
        int k;
        k = edge_after(t_hit + HIT_DELAY);
        while (!arm_edge(k, range)) k++;
        return k + arm_cycles(range) / 2;
    endfunction

    // a hit whose hit_q comes a given time ahead of an arm edge at least five cycles on
    function automatic real hit_before_arm(input real ahead, input bit range);
        int k;
        k = edge_after($realtime + 5.0 * TCK);
        while (!arm_edge(k, range)) k++;
        return edge_time(k) - HIT_DELAY - ahead;
    endfunction

    // ideal code

    function automatic real t_min(input bit range);
        return range ? 2.0 * TCK : TCK;
    endfunction

    function automatic real lsb(input bit range);
        return TCK / (range ? 32.0 : 64.0);
    endfunction

    function automatic int ideal_code(input real ramp, input bit range);
        return $rtoi($floor((ramp - t_min(range)) / lsb(range))) + 16;
    endfunction

    // within a thousandth of an LSB of a bin edge either neighbour is right
    function automatic bit code_right(input int result, input real ramp, input bit range);
        real steps;
        int ideal;
        steps = (ramp - t_min(range)) / lsb(range);
        ideal = ideal_code(ramp, range);
        if (result == ideal) return 1;
        if (steps - $floor(steps) < 1.0e-3 && result == ideal - 1) return 1;
        return steps - $floor(steps) > 1.0 - 1.0e-3 && result == ideal + 1;
    endfunction

    // event record

    real t_hit = -1.0e9;
    real t_ramp_rise = -1.0e9;
    real t_ramp_fall = -1.0e9;
    real t_stop = -1.0e9;
    real t_smp_fall = -1.0e9;
    real t_smp_rise = -1.0e9;
    real t_rd_rise = -1.0e9;
    real t_rd_fall = -1.0e9;
    real t_cmp_rise = -1.0e9;
    real t_cmp_first = -1.0e9;
    real t_tac_reset = -1.0e9;
    real t_rearm = -1.0e9;
    real t_clear_fall = -1.0e9;
    real t_clear_rise = -1.0e9;
    real t_stop_en_rise = -1.0e9;
    real t_stop_en_fall = -1.0e9;
    real t_busy_rise = -1.0e9;
    real t_valid_rise = -1.0e9;
    int  rundowns = 0;
    int  tac_resets = 0;
    int  ramps = 0;
    bit  stopped = 1'b0;

    always @(posedge hit) t_hit = $realtime;
    always @(negedge smp) t_smp_fall = $realtime;
    always @(posedge smp) t_smp_rise = $realtime;
    always @(negedge rd) t_rd_fall = $realtime;
    always @(negedge hit_clear_n) t_clear_fall = $realtime;
    always @(posedge stop_en) t_stop_en_rise = $realtime;
    always @(posedge busy) t_busy_rise = $realtime;
    always @(posedge valid) t_valid_rise = $realtime;

    always @(posedge rd) begin
        t_rd_rise = $realtime;
        rundowns++;
    end

    always @(posedge macro.ramp_on) begin
        t_ramp_rise = $realtime;
        ramps++;
        check(near($realtime, t_hit), "ramp_on rises only with a hit");
        check(!stopped, "ramp_on stays low from the stop edge to re-arm");
    end

    always @(negedge macro.ramp_on) t_ramp_fall = $realtime;

    always @(posedge macro.stop_flop) begin
        t_stop = $realtime;
        stopped = 1'b1;
        check(stop_edge(edge_after($realtime), range_q),
              $sformatf("the stop flop takes stop_en on a clk%0d rising edge", range_q ? 40 : 80));
        check(near($realtime - t_stop_en_rise, TCK), "stop_en rises at the clk edge before the stop edge");
    end

    always @(negedge rst_tac) begin
        t_rearm = $realtime;
        stopped = 1'b0;
    end

    // stop_en holds ramp_on low until the hit flop is clear
    always @(negedge stop_en) begin
        t_stop_en_fall = $realtime;
        #0.001;
        check(!macro.hit_flop, "stop_en stays high until the hit flop is cleared");
    end

    always @(posedge hit_clear_n) begin
        t_clear_rise = $realtime;
        #0.001;
        check(!stop_en && !macro.stop_flop && t_clear_rise - t_stop_en_fall > TCK - 0.002,
              "stop_en falls at least one clk cycle before hit_clear_n rises");
    end

    // a refresh clears the hit flop three cycles ahead, a conversion at its end
    always @(posedge rst_tac) begin
        t_tac_reset = $realtime;
        tac_resets++;
        #0.001;
        if (rst_n) begin
            if (near(t_rd_fall, t_tac_reset))
                check(near(t_clear_fall, t_tac_reset), "hit_clear_n falls with rst_tac at the end of a conversion");
            else
                check(!hit_clear_n && t_tac_reset - t_clear_fall > REFRESH_LEAD * TCK - 0.002,
                      $sformatf("hit_clear_n low from three cycles before a refresh, fell %0.3f ns ahead",
                                t_tac_reset - t_clear_fall));
            check(near(t_smp_fall, t_tac_reset) || t_smp_fall > t_smp_rise && t_smp_fall < t_tac_reset,
                  "C0 held while rst_tac is high");
        end
    end

    // clk_cmp pulses are whole clk high phases inside a rundown
    always @(posedge clk_cmp) begin
        t_cmp_rise = $realtime;
        if (t_cmp_first < t_rd_rise) t_cmp_first = $realtime;
        check(clk && near($realtime, edge_time(edge_after($realtime))), "clk_cmp rises with clk");
        check(t_rd_rise > t_rd_fall || near(t_rd_fall, $realtime), "clk_cmp only in a rundown");
    end

    always @(negedge clk_cmp)
        if (t_cmp_rise > 0.0) check(near($realtime - t_cmp_rise, TCK / 2.0), "clk_cmp pulses are whole clk high phases");

    // cycle monitors, each judged once at the end
    int busy_low_refusing = 0;
    int unknown_outputs = 0;
    bit released = 1'b0;

    always @(negedge clk) begin
        if (released && rst_n) begin
            if (!busy && (!hit_clear_n || hit_q || stopped || rst_tac || rd)) busy_low_refusing++;
            if ((^{hit_clear_n, stop_en, rst_tac, smp, rd, clk_cmp, range_q, code, valid, busy}) === 1'bx) begin
                unknown_outputs++;
                reset_unknowns++;
            end
        end
    end

    task automatic check_known(input string when);
        logic [9:0] single;
        single = {hit_clear_n, stop_en, rst_tac, smp, rd, clk_cmp, range_q, valid, busy, ^code};
        for (int i = 0; i < 10; i++) if (single[i] === 1'bx || single[i] === 1'bz) reset_unknowns++;
        check(^single !== 1'bx, $sformatf("outputs known %s: %b %b", when, single[9:1], code));
    endtask

    // rst_tac rises counted up to the first edge of a ramp
    int resets_at_hit = 0;

    task automatic pulse_hit();
        if (!macro.hit_flop) resets_at_hit = tac_resets;
        hit = 1'b1;
        #(HIT_WIDTH) hit = 1'b0;
    endtask

    // armed, and far enough from the next refresh for a hit in the next few cycles
    task automatic wait_armed();
        int cycles = 0;
        while ((busy || $realtime - t_rearm > (REFRESH_PERIOD - 40) * TCK) && cycles < 3000) begin
            @(posedge clk);
            cycles++;
        end
        check(cycles < 3000, "armed within 3000 cycles");
        #1.0;
    endtask

    // conversion

    logic [7:0] result;
    logic       result_valid;
    real        result_time;

    // waits for the end of the conversion of a hit at t_at and checks its sequence and timing
    task automatic finish(input real t_at, input bit range, input string label, input bit check_code);
        int stop, cycles;
        real ramp;
        string where;
        stop = stop_for(t_at, range);
        ramp = edge_time(stop) - t_at;
        where = $sformatf("%s, hit at %0.3f ns, ramp %0.3f ns in range %s", label, t_at, ramp, range ? "B" : "A");
        cycles = 0;
        while (!(rst_tac && t_rd_rise > t_at) && cycles < 300) begin
            @(posedge clk);
            cycles++;
        end
        #0.1;
        result = code;
        result_valid = valid;
        result_time = t_tac_reset - t_at;

        check(t_rd_rise > t_at && rst_tac, {where, ": converted"});
        check(tac_resets == resets_at_hit + 1 && near(t_tac_reset, t_rd_fall), {where, ": no refresh inside the conversion"});
        check(near(t_ramp_rise, t_at), {where, ": ramp_on rises with the hit"});
        check(near(t_stop, edge_time(stop)) && near(t_ramp_fall, t_stop),
              $sformatf("%s: ramp stops at %0.3f ns, expected %0.3f ns", where, t_ramp_fall, edge_time(stop)));
        check(ramp > t_min(range) + HIT_DELAY && ramp < 3.0 * t_min(range) + HIT_DELAY + 0.001,
              {where, ": ramp inside the window"});
        check(near(t_smp_fall - t_stop, 4.0 * TCK), {where, ": smp falls at c4"});
        check(near(t_rd_rise - t_stop, 5.0 * TCK), {where, ": rd rises at c5"});
        check(near(t_cmp_first - t_stop, 6.0 * TCK), {where, ": clk_cmp starts at c6"});
        check(result_time <= T_LIMIT, $sformatf("%s: conversion took %0.2f ns", where, result_time));
        if (check_code) begin
            check(valid && code_right(code, ramp, range),
                  $sformatf("%s: code %0d valid %0d, ideal %0d", where, code, valid, ideal_code(ramp, range)));
            check(near(t_valid_rise, t_tac_reset) && near(result_time, ramp + (code + N0 + 7) * TCK),
                  $sformatf("%s: conversion time %0.3f ns is T + (N + 7) Tck", where, result_time));
        end
    endtask

    task automatic convert(input real t, input string label, input real second_edge = 0.0);
        bit range;
        real t_at;
        range = range_q;
        wait_until(t);
        t_at = $realtime;
        pulse_hit();
        if (second_edge > 0.0) begin
            wait_until(t_at + second_edge);
            check(macro.ramp_on, {label, ": second edge during the ramp"});
            pulse_hit();
        end
        finish(t_at, range, label, 1'b1);
    endtask

    task automatic random_hits(input int count, input string label);
        bit range;
        for (int i = 0; i < count; i++) begin
            wait_armed();
            range = range_q;
            convert(hit_before_arm(uniform(0.005, arm_cycles(range) * TCK - 0.005), range), label);
        end
    endtask

    task automatic window_edges(input string label);
        bit range;
        for (int i = 0; i < 4; i++) begin
            wait_armed();
            range = range_q;
            convert(hit_before_arm(0.005, range), {label, ", shortest ramp"});
            check(result == ideal_code(t_min(range) + HIT_DELAY, range), $sformatf("%s: shortest code %0d", label, result));
            wait_armed();
            convert(hit_before_arm(arm_cycles(range) * TCK - 0.005, range), {label, ", longest ramp"});
            check(result == ideal_code(3.0 * t_min(range) + HIT_DELAY - 0.005, range),
                  $sformatf("%s: longest code %0d", label, result));
        end
    endtask

    // refresh

    // the refresh is decided on the edge after an arm edge, 506 or more cycles after re-arm
    function automatic int refresh_start(input bit range);
        int k;
        k = edge_after(t_rearm) + REFRESH_PERIOD - REFRESH_CYCLES - REFRESH_LEAD + 1;
        while (!(range ? divider(k) == 1 : divider(k) % 2 == 1)) k++;
        return k + REFRESH_LEAD;
    endfunction

    // one hit at an offset in a clk cycle counted from the refresh start, in a fresh idle period
    task automatic refresh_hit(input int cycle, input real offset, input string label);
        bit range, busy_at_hit, clear_at_hit, converted;
        int start, rundowns_before, ramps_before;
        real t_start, t, t_at;
        string where;

        wait_armed();
        range = range_q;
        start = refresh_start(range);
        t_start = edge_time(start);
        t = t_start + cycle * TCK + offset;
        where = $sformatf("%s, hit %0.2f ns from the refresh start in range %s", label, t - t_start, range ? "B" : "A");
        wait_until(t - 0.01);
        busy_at_hit = busy;
        clear_at_hit = hit_clear_n;
        rundowns_before = rundowns;
        ramps_before = ramps;
        wait_until(t);
        t_at = $realtime;
        pulse_hit();
        wait_until((t_at > t_start ? t_at : t_start) + (REFRESH_CYCLES + 4) * TCK);
        converted = t_stop > t_at;

        check(converted || busy_at_hit, {where, ": a hit seen with busy low is converted"});
        if (converted) begin
            finish(t_at, range, where, 1'b1);
        end else begin
            check(rundowns == rundowns_before, {where, ": refused, no rundown"});
            check(near(t_tac_reset, t_start) && near(t_smp_fall, t_start),
                  $sformatf("%s: refresh starts at %0.3f ns, expected %0.3f ns", where, t_tac_reset, t_start));
            check(near(t_rearm, t_start + REFRESH_CYCLES * TCK) && near(t_smp_rise, t_rearm) && !rst_tac && smp,
                  {where, ": re-armed after the refresh"});
            if (!clear_at_hit) check(ramps == ramps_before, {where, ": no ramp while hit_clear_n is low"});
        end
    endtask

    task automatic refresh_sweep(input string label);
        real offsets[5] = '{0.3, 1.5, 3.0, 4.5, 5.9};
        for (int cycle = -REFRESH_LEAD - 9; cycle <= REFRESH_CYCLES + 1; cycle++)
            foreach (offsets[i]) refresh_hit(cycle, offsets[i], label);
    endtask

    task automatic refresh_period();
        real t_previous, t_begin;
        bit range;
        wait_armed();
        range = range_q;
        t_begin = $realtime;
        for (int i = 0; i < 3; i++) begin
            t_previous = t_rearm;
            wait (rst_tac);
            #0.01;
            check(near(t_tac_reset, edge_time(refresh_start(range))), "refresh on its decision edge");
            check(near(t_tac_reset - t_clear_fall, REFRESH_LEAD * TCK), "hit_clear_n falls three cycles before an idle refresh");
            // one refresh starts every 509 to 512 cycles, its own length included
            check(t_tac_reset - t_previous > (REFRESH_PERIOD - REFRESH_CYCLES + 1) * TCK - 0.002 &&
                  t_tac_reset - t_previous < (REFRESH_PERIOD - REFRESH_CYCLES + 4) * TCK + 0.002,
                  $sformatf("refresh %0.2f ns after re-arm, range %s", t_tac_reset - t_previous, range ? "B" : "A"));
            check(t_clear_fall - t_busy_rise > 4.0 * TCK - 0.002, "busy high a range B arm period before hits are refused");
            check(near(t_smp_fall, t_tac_reset), "smp falls with rst_tac");
            #(TCK);
            check(busy && rst_tac && !smp && !rd && !clk_cmp && !hit_clear_n && !stop_en, "outputs during a refresh");
            wait (!rst_tac);
            #0.1;
            check(near(t_rearm - t_tac_reset, REFRESH_CYCLES * TCK),
                  $sformatf("refresh lasts %0.2f ns", t_rearm - t_tac_reset));
            check(near(t_smp_rise, t_rearm), "smp rises at re-arm");
            wait_until(t_rearm + TCK + 0.1);
            check(hit_clear_n && !busy && near(t_clear_rise, t_rearm + TCK),
                  "hit_clear_n high and busy low one cycle after re-arm");
        end
        check(t_cmp_rise < t_begin, "no clk_cmp during idle refreshes");

        // a hit right after hit_clear_n rises
        convert(t_clear_rise + 0.2, "hit 0.2 ns after hit_clear_n rises");
    endtask

    // a hit after the last arm edge ahead of the refresh decision sets the hit flop and is cleared
    task automatic hit_after_last_arm();
        bit range;
        int start;
        real t_start;
        wait_armed();
        range = range_q;
        start = refresh_start(range);
        t_start = edge_time(start);
        refresh_hit(-REFRESH_LEAD - arm_cycles(range) / 2 - 1, 3.0 - HIT_DELAY, "hit_q 3 ns after the last arm edge");
        check(t_ramp_rise > t_start - 6.0 * TCK && t_ramp_fall < t_start, "the refused ramp is cleared ahead of the refresh");
        wait_armed();
        random_hits(2, "after a cleared ramp");
    endtask

    // reset

    task automatic reset_levels(input string when);
        check_known(when);
        check(rst_tac && smp && !rd && !hit_clear_n && !stop_en && !valid && code == 8'd255 && busy && range_q == range_b,
              $sformatf("reset levels %s", when));
        check(!macro.ramp_on, $sformatf("ramp_on low %s", when));
    endtask

    // rst_n is never moved on a clk edge
    task automatic off_edge();
        real gap;
        gap = $realtime - $floor($realtime / TCK - 0.5) * TCK - 0.5 * TCK;
        if (gap < 0.5 || gap > TCK - 0.5) #(1.0);
    endtask

    task automatic reset_in(input string phase);
        string when;
        when = {"in reset ", phase};
        off_edge();
        rst_n = 1'b0;
        #1.0;
        reset_levels(when);
        #(3.0 * TCK);
        check(!clk_cmp && !macro.ramp_on, {when, ": clk_cmp and ramp_on stopped"});
        off_edge();
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1.0;
        check_known({"after the reset ", phase});
        wait_armed();
        check(smp && !rst_tac && !rd && !busy && hit_clear_n && !stop_en, {"armed after the reset ", phase});
        random_hits(1, {"after the reset ", phase});
    endtask

    task automatic reset_sweep(input string range_label);
        bit range;
        real t, t_start;
        wait_armed();
        reset_in({"while armed, ", range_label});

        wait_armed();
        range = range_q;
        t = hit_before_arm(1.0, range);
        wait_until(t);
        pulse_hit();
        reset_in({"during a ramp, ", range_label});

        wait_armed();
        t = hit_before_arm(2.0, range);
        wait_until(t);
        pulse_hit();
        wait (stopped);
        #(2.5 * TCK);
        reset_in({"between the stop and the hold, ", range_label});

        wait_armed();
        t = hit_before_arm(2.0, range);
        wait_until(t);
        pulse_hit();
        wait (rd);
        #(40.0 * TCK);
        reset_in({"during a rundown, ", range_label});

        wait_armed();
        t = hit_before_arm(2.0, range);
        wait_until(t);
        pulse_hit();
        wait (rd);
        wait (rst_tac);
        #(5.0 * TCK);
        reset_in({"after a conversion, ", range_label});

        wait_armed();
        t_start = edge_time(refresh_start(range));
        wait_until(t_start - 1.5 * TCK);
        reset_in({"ahead of a refresh, ", range_label});

        wait_armed();
        t_start = edge_time(refresh_start(range));
        wait_until(t_start + 1.5 * TCK);
        check(rst_tac && !smp, {"in a refresh, ", range_label});
        reset_in({"during a refresh, ", range_label});
    endtask

    // range changes

    task automatic blanking(input string label, input real t_latched);
        int rundowns_before, ramps_before, low;
        rundowns_before = rundowns;
        ramps_before = ramps;
        low = 0;
        while ($realtime < t_latched + BLANK_CYCLES * TCK - 1.0) begin
            @(negedge clk);
            if (!busy) low++;
            if ($realtime > t_latched + 100.0 * TCK && $realtime < t_latched + 101.0 * TCK ||
                $realtime > t_latched + 1000.0 * TCK && $realtime < t_latched + 1001.0 * TCK) begin
                #0.7;
                pulse_hit();
            end
        end
        check(low == 0, $sformatf("%s: busy low in %0d cycles of the blanking", label, low));
        check(rundowns == rundowns_before && ramps == ramps_before, {label, ": hits refused during the blanking"});
    endtask

    // the request changes 1 ns after a clk edge with the given clk80 and clk40 phase
    task automatic range_change_idle(input bit target, input int phase);
        int rundowns_before;
        real t_latched;
        string label;
        label = $sformatf("idle change to range %s at phase %0d", target ? "B" : "A", phase);
        wait_armed();
        @(posedge clk);
        while (divider(edge_after($realtime)) != phase) @(posedge clk);
        #1.0;
        range_b = target;
        repeat (3) @(posedge clk);
        #1.0;
        check(busy, {label, ": busy as soon as the range request differs"});
        rundowns_before = rundowns;
        pulse_hit();
        repeat (40) @(posedge clk);
        check(rundowns == rundowns_before, {label, ": a hit three cycles after the change is refused"});
        check(range_q == target && $realtime - t_rearm < 40.0 * TCK, {label, ": range_q follows at a refresh"});
        t_latched = t_rearm;
        blanking(label, t_latched);
        wait_armed();
        check(range_q == target && !busy && $realtime - t_latched > BLANK_CYCLES * TCK,
              {label, ": armed in the new range after the blanking"});
    endtask

    task automatic range_change_converting(input bit target);
        bit range;
        real t_at, t_latched;
        string label;
        label = $sformatf("change to range %s during a conversion", target ? "B" : "A");
        wait_armed();
        range = range_q;
        wait_until(hit_before_arm(uniform(0.1, arm_cycles(range) * TCK - 0.1), range));
        t_at = $realtime;
        pulse_hit();
        wait (rd);
        #(20.3 * TCK);
        range_b = target;
        finish(t_at, range, label, 1'b1);
        check(range_q == range, {label, ": range_q held to the end of the conversion"});
        wait (!rst_tac);
        #0.1;
        check(range_q == target, {label, ": range_q follows at re-arm"});
        t_latched = t_rearm;
        blanking(label, t_latched);
        wait_armed();
        check(range_q == target && !busy, {label, ": armed in the new range after the blanking"});
    endtask

    // comparator faults

    bit stale_decision = 1'b0;
    bit early_decision = 1'b0;

    // a decision left high until the c6 evaluation has been taken
    always @(posedge macro.stop_flop) begin
        if (stale_decision) begin
            #(6.0 * TCK + 0.5);
            release decision;
            stale_decision = 1'b0;
        end
    end

    // a decision from the first comparator clock
    always @(posedge macro.stop_flop) begin
        if (early_decision) begin
            #(6.0 * TCK + 0.3);
            force decision = 1'b1;
            early_decision = 1'b0;
        end
    end

    task automatic comparator_cases(input string range_label);
        bit range;
        real t_at;

        wait_armed();
        range = range_q;
        force decision = 1'b1;
        stale_decision = 1'b1;
        convert(hit_before_arm(uniform(0.1, arm_cycles(range) * TCK - 0.1), range),
                {"decision left high before c7, ", range_label});

        wait_armed();
        early_decision = 1'b1;
        wait_until(hit_before_arm(2.0, range));
        t_at = $realtime;
        pulse_hit();
        finish(t_at, range, {"decision at c6, ", range_label}, 1'b0);
        check(result == 8'd255 && !result_valid, $sformatf("decision at c6 (%s) gives code %0d valid %0d", range_label, result, result_valid));
        release decision;

        // the comparator never fires, after the longest ramp
        wait_armed();
        force decision = 1'b0;
        wait_until(hit_before_arm(arm_cycles(range) * TCK - 0.005, range));
        t_at = $realtime;
        pulse_hit();
        finish(t_at, range, {"no decision, ", range_label}, 1'b0);
        check(result == 8'd255 && !result_valid, $sformatf("no decision (%s) gives code %0d valid %0d", range_label, result, result_valid));
        check(result_time <= T_LIMIT, $sformatf("saturated conversion (%s) took %0.2f ns", range_label, result_time));
        release decision;

        wait_armed();
        random_hits(1, {"after the comparator cases, ", range_label});
    endtask

    // a second hit during a conversion leaves its code
    task automatic second_hit_in_conversion(input string range_label);
        bit range;
        real t_at;
        wait_armed();
        range = range_q;
        wait_until(hit_before_arm(1.3, range));
        t_at = $realtime;
        pulse_hit();
        wait (rd);
        #(7.3);
        check(busy, {"busy during a conversion, ", range_label});
        pulse_hit();
        finish(t_at, range, {"second hit in the rundown, ", range_label}, 1'b1);
        #(3.0 * TCK);
        pulse_hit();
        #(20.0 * TCK);
        check(!stopped || rst_tac, {"hit during the reset refused, ", range_label});
        wait_armed();
        check(!busy && t_ramp_rise < t_rearm, {"hits after a conversion refused until re-arm, ", range_label});
    endtask

    task automatic range_cases(input string range_label);
        random_hits(150, {"random hit, ", range_label});
        window_edges({"window edge, ", range_label});
        for (int i = 0; i < 6; i++) begin
            wait_armed();
            convert(hit_before_arm(uniform(0.1, arm_cycles(range_q) * TCK - 0.1), range_q),
                    {"second detector edge, ", range_label}, 4.0 + i * 0.3);
        end
        second_hit_in_conversion(range_label);
        comparator_cases(range_label);
        refresh_period();
        hit_after_last_arm();
        refresh_sweep({"refresh sweep, ", range_label});
        reset_sweep(range_label);
    endtask

    real t_release;

    initial begin
        // power-up reset
        rst_n = 1'b0;
        #3.0;
        check_known("during the power-up reset");
        reset_levels("at power-up");
        #50.0;
        rst_n = 1'b1;
        released = 1'b1;
        repeat (3) @(posedge clk);
        #1.0;
        check_known("after the power-up reset");
        wait_armed();
        check_known("when armed");
        check(smp && !rst_tac && !rd && !busy && hit_clear_n && !stop_en && !macro.ramp_on, "armed after reset");

        range_cases("range A");
        for (int phase = 0; phase < 4; phase++) begin
            range_change_idle(1'b1, phase);
            range_change_idle(1'b0, phase);
        end
        range_change_idle(1'b1, 0);
        range_cases("range B");
        range_change_converting(1'b0);
        random_hits(20, "random hit after the change to A");
        range_change_converting(1'b1);
        random_hits(20, "random hit after the change to B");
        range_change_idle(1'b0, 1);
        random_hits(20, "random hit after the idle change to A");

        // a reset into range B settles there, with no blanking after the release
        off_edge();
        range_b = 1'b1;
        rst_n = 1'b0;
        #1.0;
        reset_levels("into range B");
        check(range_q, "range_q follows range_b in reset");
        range_b = 1'b0;
        #1.0;
        check(!range_q, "range_q follows range_b back to A in reset");
        range_b = 1'b1;
        repeat (6) @(posedge clk);
        #1.0;
        check(range_q, "range_q high before the release");
        t_release = $realtime;
        rst_n = 1'b1;
        wait_armed();
        check($realtime - t_release < 30.0 * TCK,
              $sformatf("armed in range B %0.1f ns after the release", $realtime - t_release));
        check(range_q && !busy, "armed in range B without blanking");
        random_hits(5, "random hit after a reset into range B");

        check(busy_low_refusing == 0, $sformatf("busy low in %0d cycles with hits refused or a conversion on", busy_low_refusing));
        check(unknown_outputs == 0, $sformatf("outputs unknown in %0d cycles after the power-up reset", unknown_outputs));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (failures > PRINT_LIMIT) $display("%0d failures beyond the first %0d are not listed", failures - PRINT_LIMIT, PRINT_LIMIT);
        $finish;
    end

    // a bench that stops short is a failure, so the limit prints the figures with one more
    initial begin
        #5000000.0;
        $display("FAIL at %0.3f ns: the bench timed out", $realtime);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
