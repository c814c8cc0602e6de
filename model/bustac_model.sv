`timescale 1ns / 1ps

// real-number view of the analog macro bustac: the ramp gate, the integrator with CF, the C0 sampler
// with its slow restore source and the rundown comparator
module bustac_model #(
    // r_I = I_F / I_S in range A and range B
    parameter real CURRENT_RATIO_A = 16.0,
    parameter real CURRENT_RATIO_B = 8.0,
    // r_C = C0 / CF, with the capacitance on v0 and vin
    parameter real CAP_RATIO = 4.0,
    // a in V = I_F T (1 + a T) / CF, per ns in range A; the bow follows the swing, so range B bends at
    // a r_I,B / r_I,A per ns
    parameter real CURVATURE = 0.0,
    // V_OS, v0 - vref at the trip point
    parameter real OFFSET = 0.0,
    parameter real SLOW_CURRENT = 250.0e-9,
    parameter real HOLD_CAP = 1.2e-12,
    // hit pin to hit_q, through the hit flop and its buffer
    parameter real HIT_DELAY = 0.45,
    parameter real DECISION_DELAY = 0.3
) (
    input  logic hit,
    input  logic clk160,
    input  logic hit_clear_n,
    input  logic stop_en,
    input  logic range_q,
    input  logic rst,
    input  logic smp,
    input  logic rd,
    input  logic clk_cmp,
    output logic hit_q,
    output logic cmp_out
);

    // restore slope of v0, volts per ns
    localparam real RESTORE_SLOPE = SLOW_CURRENT / HOLD_CAP * 1.0e-9;

    logic hit_flop = 1'b0;
    logic stop_flop = 1'b0;
    logic ramp_on;

    real ramp_time = 0.0;
    real ramp_start = 0.0;
    real held = 0.0;
    real rundown_start = 0.0;

    // ramp gate
    always @(posedge hit or negedge hit_clear_n) begin
        if (!hit_clear_n) hit_flop <= 1'b0;
        else hit_flop <= 1'b1;
    end

    always @(posedge clk160) stop_flop <= stop_en;

    assign ramp_on = hit_flop && !stop_flop;
    // transport delay, so a short pulse of the hit flop still reaches the logic
    always @(hit_flop) hit_q <= #(HIT_DELAY) hit_flop;

    // integrator: T is the time that ramp_on has been high since CF was last reset
    always @(posedge ramp_on) ramp_start = $realtime;
    always @(negedge ramp_on) if (!rst) ramp_time = ramp_time + $realtime - ramp_start;
    always @(posedge rst) ramp_time = 0.0;

    function automatic real ramp_depth(input real time_ns);
        real ratio;
        ratio = range_q ? CURRENT_RATIO_B : CURRENT_RATIO_A;
        return ratio * CAP_RATIO * RESTORE_SLOPE * time_ns * (1.0 + CURVATURE * ratio / CURRENT_RATIO_A * time_ns);
    endfunction

    // sampler: C0 follows vout while smp is high and is restored by I_S while rd is high
    always @(negedge smp) held = ramp_depth(ramp_time);
    always @(posedge rd) rundown_start = $realtime;

    function automatic real v0_below_vref();
        if (smp) return ramp_depth(ramp_time);
        if (rd) return held - RESTORE_SLOPE * ($realtime - rundown_start);
        return held;
    endfunction

    // comparator: each clk_cmp edge decides whether v0 has reached vref + V_OS; the latch clears in reset,
    // and a decision still under way when the reset starts is dropped
    always @(posedge clk_cmp) begin
        logic decision;
        decision = -v0_below_vref() >= OFFSET;
        #(DECISION_DELAY) if (!rst) cmp_out = decision;
    end

    always @(posedge rst) cmp_out = 1'b0;

    initial begin
        cmp_out = 1'b0;
        hit_q = 1'b0;
    end

endmodule
