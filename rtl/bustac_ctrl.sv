`timescale 1ns / 1ps

module bustac_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    input  logic       range_b,
    input  logic       cmp_out,
    output logic       ramp_on,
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
    // the longest count that still ends a conversion within 1.4 us
    localparam int N_MAX = 211;
    localparam int RESET_CYCLES = 16;
    localparam int BLANK_CYCLES = 1024;
    localparam int REFRESH_PERIOD = 512;
    localparam int REFRESH_CYCLES = 4;
    localparam int REFRESH_LEAD = 3;

    typedef enum logic [1:0] {
        ARMED,
        CONVERT,
        RESET
    } state_t;

    state_t     state;
    logic [1:0] phase;
    logic       hit_q;
    logic       hit_en;
    logic       hit_clear_n;
    logic       armed;
    logic       stop_n;
    logic [8:0] tick;
    logic [4:0] reset_count;
    logic       cmp_q;
    logic       gate_en;
    logic       gate_latch;
    logic       arm_edge;
    logic       stop_edge;
    logic [8:0] count;
    logic [1:0] range_sync;
    logic       range_latched;
    logic [10:0] blank;
    logic [8:0] idle;
    logic [1:0] hit_sync;
    logic       range_pending;
    logic       accept;

    // clk80 is phase[0] and clk40 is phase[1]
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) phase <= 2'd0;
        else phase <= phase + 2'd1;
    end

    // arm on the clk80 (clk40) falling edge, stop on the next rising edge
    assign arm_edge  = range_q ? (phase == 2'd3) : phase[0];
    assign stop_edge = range_q ? (phase == 2'd1) : !phase[0];

    // range_b is asynchronous to clk; the synchroniser runs through reset so that no change is seen at release
    always_ff @(posedge clk) range_sync <= {range_sync[0], range_b};

    // range_q follows range_b in reset, so the bias settles in the requested range before the first hit
    always_ff @(posedge clk) begin
        if (!rst_n || (state == RESET && reset_count == RESET_CYCLES - 1)) range_latched <= range_sync[1];
    end

    assign range_q = rst_n ? range_latched : range_b;

    // a hit is refused from the moment the range request differs until the bias has settled
    assign range_pending = range_sync[1] != range_q;
    assign accept = hit_en && !range_pending && blank == 11'd0;

    // hit flop, clocked by the hit itself
    always_ff @(posedge hit or negedge hit_clear_n) begin
        if (!hit_clear_n) hit_q <= 1'b0;
        else if (accept) hit_q <= 1'b1;
    end

    // hit_q is set asynchronously to clk, so the refresh decision reads it through two flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hit_sync <= 2'b00;
        else hit_sync <= {hit_sync[0], hit_q};
    end

    // both edges pass one flop and the same two-input gate, with no inverter on either path
    assign ramp_on = hit_q & stop_n;

    // stop selection
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed  <= 1'b0;
            stop_n <= 1'b1;
        end else if (state == ARMED) begin
            if (arm_edge) armed <= hit_q;
            if (armed && stop_edge) stop_n <= 1'b0;
        end else if (state == RESET && reset_count == RESET_CYCLES - 1) begin
            armed  <= 1'b0;
            stop_n <= 1'b1;
        end
    end

    assign count = tick - 9'd6;

    // sequence and rundown count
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
            hit_en      <= 1'b0;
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

                    // hits are refused ahead of the refresh, so that a taken hit has reached hit_sync[1]
                    // by the time rst_tac would rise
                    if (idle == 9'(REFRESH_PERIOD - REFRESH_LEAD - 1)) hit_en <= 1'b0;

                    // a range change while idle starts a refresh at once, which latches it
                    if (range_pending && !hit_q) begin
                        state       <= RESET;
                        reset_count <= 5'd0;
                        smp         <= 1'b0;
                        rst_tac     <= 1'b1;
                        hit_en      <= 1'b0;
                        hit_clear_n <= 1'b0;
                    end else if (armed && stop_edge) begin
                        state  <= CONVERT;
                        tick   <= 9'd0;
                        hit_en <= 1'b0;
                        valid  <= 1'b0;
                    end else if (arm_edge && hit_q) begin
                        hit_en <= 1'b0;
                        valid  <= 1'b0;
                    end else if (idle == 9'(REFRESH_PERIOD - 1) && !hit_sync[1]) begin
                        // the refresh runs the last cycles of a reset, so it re-arms and latches the range as one
                        state       <= RESET;
                        reset_count <= 5'(RESET_CYCLES - REFRESH_CYCLES);
                        smp         <= 1'b0;
                        rst_tac     <= 1'b1;
                        hit_clear_n <= 1'b0;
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
                    if (tick >= 9'd7 && (cmp_q || count > N_MAX)) begin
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
                    if (reset_count == RESET_CYCLES - 1) begin
                        state       <= ARMED;
                        rst_tac     <= 1'b0;
                        smp         <= 1'b1;
                        hit_en      <= 1'b1;
                        hit_clear_n <= 1'b1;
                        idle        <= 9'd0;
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

    assign busy = !hit_en || hit_q || state != ARMED || range_pending || blank != 11'd0;

endmodule
