`timescale 1ns / 1ps

module bustac_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_b,
    input  logic       hit_q,
    input  logic       cmp_out,
    output logic       hit_clear_n,
    output logic       stop_en,
    output logic       rst_tac,
    output logic       smp,
    output logic       rd,
    output logic       clk_cmp,
    output logic       range_q,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy
);

    localparam int N0 = 49;
    // the longest count that still ends a conversion within 1.4 us after a range B ramp of 37.5 ns plus the
    // hit delay; a conversion with no decision ends at this count too
    localparam int N_MAX = 210;
    localparam int RESET_CYCLES = 16;
    localparam int BLANK_CYCLES = 1024;
    localparam int REFRESH_PERIOD = 512;
    // a refresh resets the integrator as long as the reset after a conversion, because a shorter one
    // leaves vout at another start level and the next code moves with the idle time before it
    localparam int REFRESH_CYCLES = RESET_CYCLES;
    localparam int REFRESH_LEAD = 3;
    // busy rises one range B arm period before hits are refused, so that a hit seen with busy low is armed
    localparam int REFRESH_DUE = REFRESH_PERIOD - REFRESH_CYCLES - REFRESH_LEAD;
    localparam int REFRESH_BUSY = REFRESH_DUE - 4;

    typedef enum logic [1:0] {
        ARMED,
        CONVERT,
        RESET,
        REFUSE
    } state_t;

    state_t      state;
    logic [1:0]  phase;
    logic        arm_edge;
    logic        decide_edge;
    logic        stop_edge;
    logic        armed;
    logic        arm_take;
    logic        arm_keep;
    logic        stop_late;
    logic [8:0]  tick;
    logic [4:0]  reset_count;
    logic        cmp_q;
    logic        gate_en;
    logic        gate_latch;
    logic [8:0]  count;
    logic [1:0]  range_sync;
    logic        range_latched;
    logic        range_pending;
    logic [10:0] blank;
    logic [8:0]  idle;
    logic        refresh_due;
    logic        refresh_near;

    // clk80 is phase[0] and clk40 is phase[1]
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) phase <= 2'd0;
        else phase <= phase + 2'd1;
    end

    // arm on the clk80 (clk40) falling edge, stop on the next rising edge
    assign arm_edge    = range_q ? (phase == 2'd3) : phase[0];
    assign stop_edge   = range_q ? (phase == 2'd1) : !phase[0];
    // the arm flop has resolved by the edge after the arm edge
    assign decide_edge = range_q ? (phase == 2'd0) : !phase[0];

    // range_b is asynchronous to clk; the synchroniser runs through reset so that no change is seen at release
    always_ff @(posedge clk) range_sync <= {range_sync[0], range_b};

    // range_q follows range_b in reset, so the bias settles in the requested range before the first hit
    always_ff @(posedge clk) begin
        if (!rst_n || (state == RESET && reset_count == RESET_CYCLES - 1)) range_latched <= range_sync[1];
    end

    assign range_q = rst_n ? range_latched : range_b;
    assign range_pending = range_sync[1] != range_q;

    assign refresh_due  = idle >= 9'(REFRESH_DUE);
    assign refresh_near = idle >= 9'(REFRESH_BUSY);

    // hit_q comes from the hit flop in the analog macro, so the arm flop is its only synchroniser;
    // in range A its output is stop_en itself, which the stop flop samples one clk period later
    assign stop_en = range_q ? stop_late : armed;

    // a range request refuses at the arm edge, so no hit taken with busy high converts in the old range
    assign arm_take = state == ARMED && arm_edge && !range_pending;
    // stop_en holds ramp_on low until the hit flop is clear, and falls well before hit_clear_n rises
    assign arm_keep = !(state == RESET && reset_count == 5'd2);

    // hit_q passes one AND-OR gate into the arm flop, because the delay there adds to the hit delay
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) armed <= 1'b0;
        else armed <= hit_q && arm_take || armed && arm_keep;
    end

    assign count = tick - 9'd6;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= RESET;
            tick        <= 9'd0;
            reset_count <= 5'd0;
            cmp_q       <= 1'b0;
            smp         <= 1'b1;
            rd          <= 1'b0;
            rst_tac     <= 1'b1;
            gate_en     <= 1'b0;
            stop_late   <= 1'b0;
            hit_clear_n <= 1'b0;
            blank       <= 11'd0;
            idle        <= 9'd0;
            code        <= 8'd255;
            valid       <= 1'b0;
        end else begin
            cmp_q <= cmp_out;

            // the blanking counts through idle refreshes too, so it stays BLANK_CYCLES long
            if (blank != 11'd0) blank <= blank - 11'd1;

            case (state)
                ARMED: begin
                    if (idle != 9'(REFRESH_PERIOD - 1)) idle <= idle + 9'd1;

                    if (!hit_clear_n && blank == 11'd0 && !range_pending && !refresh_near) hit_clear_n <= 1'b1;

                    if (range_q && decide_edge && armed) stop_late <= 1'b1;

                    if (armed && stop_edge) begin
                        state <= CONVERT;
                        tick  <= 9'd0;
                        valid <= 1'b0;
                    end else if (arm_edge && range_pending || decide_edge && !armed && refresh_due) begin
                        // a hit taken after the arm edge is cleared here, with busy already high
                        state       <= REFUSE;
                        reset_count <= 5'd0;
                        hit_clear_n <= 1'b0;
                    end
                end
                REFUSE: begin
                    // the refresh runs the last REFRESH_CYCLES of a reset, so it re-arms and latches the range as one
                    reset_count <= reset_count + 5'd1;
                    if (reset_count == 5'(REFRESH_LEAD - 1)) begin
                        state       <= RESET;
                        reset_count <= 5'(RESET_CYCLES - REFRESH_CYCLES);
                        smp         <= 1'b0;
                        rst_tac     <= 1'b1;
                    end
                end
                CONVERT: begin
                    tick <= tick + 9'd1;
                    if (tick == 9'd3) smp <= 1'b0;
                    if (tick == 9'd4) begin
                        rd      <= 1'b1;
                        gate_en <= 1'b1;
                    end

                    // cmp_q holds the evaluation two edges back, so the first one used is from c6
                    if (tick >= 9'd7 && (cmp_q || count >= N_MAX)) begin
                        state       <= RESET;
                        reset_count <= 5'd0;
                        rd          <= 1'b0;
                        gate_en     <= 1'b0;
                        rst_tac     <= 1'b1;
                        hit_clear_n <= 1'b0;
                        if (cmp_q && count >= N0 && count <= N_MAX) begin
                            code  <= 8'(count - N0);
                            valid <= 1'b1;
                        end else begin
                            code  <= 8'd255;
                            valid <= 1'b0;
                        end
                    end
                end
                RESET: begin
                    reset_count <= reset_count + 5'd1;

                    if (reset_count == 5'd2) stop_late <= 1'b0;

                    if (reset_count == 5'(RESET_CYCLES - 1)) begin
                        state   <= ARMED;
                        rst_tac <= 1'b0;
                        smp     <= 1'b1;
                        idle    <= 9'd0;
                        if (range_pending) blank <= 11'(BLANK_CYCLES - 1);
                    end
                end
                default: state <= RESET;
            endcase
        end
    end

    // glitch-free gate, enable taken while clk is low
    always_latch begin
        if (!clk) gate_latch = gate_en;
    end

    assign clk_cmp = clk & gate_latch;

    assign busy = !hit_clear_n || hit_q || armed || state != ARMED || range_pending || blank != 11'd0 || refresh_near;

endmodule
