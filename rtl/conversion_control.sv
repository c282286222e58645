// ============================================================================
// conversion_control.sv : Wilkinson conversion control of the channel
// ============================================================================
`timescale 1ns / 1ps

module conversion_control #(
    parameter int WAIT_CYCLES    = 290,
    parameter int REFRESH_CYCLES = 50000,
    parameter int RESET_CYCLES   = 16,
    parameter int QUIET_CYCLES   = 8,
    parameter int REARM_TIMEOUT  = 255,
    parameter int RESET_TIMEOUT  = 255,
    parameter int SYNC_PRESET    = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       force_in,
    output logic       peak,
    output logic       ramp_rst,
    output logic       ramp_run,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy,
    output logic       empty
);

    // reset: asynchronous assertion, synchronous release
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire reset_n = reset_sync[1];

    // input synchronisers
    logic [1:0] cmp_sync, force_sync;
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cmp_sync   <= 2'b00;
            force_sync <= 2'b00;
        end else begin
            cmp_sync   <= {cmp_sync[0], cmp};
            force_sync <= {force_sync[0], force_in};
        end
    wire cmp_s   = cmp_sync[1];
    wire force_s = force_sync[1];

    typedef enum logic [2:0] {REARM, IDLE, WAIT, RESET, RUN, LATCH} state_t;
    state_t state;

    // REARM phases: reset the ramp, run it, then watch for quiet
    typedef enum logic [1:0] {R_RESET, R_RUN, R_QUIET} rearm_t;
    rearm_t rearm_phase;

    logic [15:0] timer;
    logic [7:0]  count;
    logic        cmp_seen;
    logic        force_pending;
    logic        force_last;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state         <= REARM;
            rearm_phase   <= R_RESET;
            timer         <= '0;
            count         <= '0;
            cmp_seen      <= 1'b0;
            force_pending <= 1'b0;
            force_last    <= 1'b0;
            code          <= '0;
            valid         <= 1'b0;
            empty         <= 1'b0;
        end else begin
            // FORCE is latched on its rising edge until served
            force_last <= force_s;
            if (force_s && !force_last) force_pending <= 1'b1;

            timer <= timer + 16'd1;
            case (state)
                REARM: case (rearm_phase)
                    R_RESET: if (timer >= RESET_CYCLES - 1 && cmp_s) begin
                        rearm_phase <= R_RUN;
                        timer       <= '0;
                    end else if (timer >= REARM_TIMEOUT) begin
                        rearm_phase <= R_QUIET;
                        timer       <= '0;
                    end
                    R_RUN: if (!cmp_s || timer >= REARM_TIMEOUT) begin
                        rearm_phase <= R_QUIET;
                        timer       <= '0;
                    end
                    default: if (force_pending) begin
                        state         <= WAIT;
                        force_pending <= 1'b0;
                        valid         <= 1'b0;
                        timer         <= '0;
                    end else if (cmp_s) begin
                        timer <= '0;
                    end else if (timer >= QUIET_CYCLES - 1) begin
                        state <= IDLE;
                        timer <= '0;
                    end
                endcase

                IDLE: if (force_pending) begin
                    state         <= WAIT;
                    force_pending <= 1'b0;
                    valid         <= 1'b0;
                    timer         <= '0;
                end else if (cmp_s) begin
                    state <= WAIT;
                    valid <= 1'b0;
                    timer <= '0;
                end else if (timer >= REFRESH_CYCLES - 1) begin
                    state       <= REARM;
                    rearm_phase <= R_RESET;
                    timer       <= '0;
                end

                WAIT: if (timer >= WAIT_CYCLES - 1) begin
                    state    <= RESET;
                    timer    <= '0;
                    cmp_seen <= 1'b0;
                end

                RESET: if (timer >= RESET_CYCLES - 1 && cmp_s) begin
                    state    <= RUN;
                    count    <= 8'(SYNC_PRESET);
                    cmp_seen <= 1'b1;
                    empty    <= 1'b0;
                end else if (timer >= RESET_TIMEOUT) begin
                    // empty conversion: no comparator edge to count
                    state <= LATCH;
                    count <= '0;
                    empty <= 1'b1;
                end

                RUN: if ((cmp_seen && !cmp_s) || count == 8'd255) begin
                    state <= LATCH;
                end else begin
                    count <= count + 8'd1;
                end

                default: begin
                    code        <= count;
                    valid       <= 1'b1;
                    state       <= REARM;
                    rearm_phase <= R_RESET;
                    timer       <= '0;
                end
            endcase
        end

    // outputs
    always_comb begin
        peak     = (state == WAIT) || (state == RESET) || (state == RUN) || (state == LATCH);
        ramp_rst = (state == RESET) || (state == REARM && rearm_phase == R_RESET);
        ramp_run = (state == RUN)   || (state == REARM && rearm_phase == R_RUN);
        busy     = (state != IDLE);
    end

endmodule
