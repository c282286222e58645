// ============================================================================
// conversion_control.sv : Wilkinson conversion control of the channel
// ============================================================================
`timescale 1ns / 1ps

module conversion_control #(
    parameter int WAIT_CYCLES     = 290,
    parameter int REFRESH_CYCLES  = 50000,
    parameter int SETTLE_CYCLES   = 44000,    // 0.88 ms: 5.1 holder time constants at the slowest crossing (172.6 us)
    parameter int START_CYCLES    = 1000000,  // 20 ms: 74% over the slowest start from empty found (11.5 ms, startup bench)
    parameter int N_SEARCH        = 16,
    parameter int OFFSET          = 3,
    parameter int SPREAD          = 8,
    parameter int RESET_CYCLES    = 16,
    parameter int RESET_TIMEOUT   = 64,
    parameter int SEARCH_TIMEOUT  = 64,
    parameter int ARM_CYCLES      = 4,
    parameter int SYNC_CYCLES     = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       force_in,
    input  logic [4:0] bl,
    input  logic [3:0] slope,
    output logic       peak,
    output logic       ramp_rst,
    output logic       ramp_run,
    output logic [7:0] code,
    output logic       valid,
    output logic       busy
);

    localparam int LOG2_SEARCH = $clog2(N_SEARCH);

    function automatic int larger(input int a, input int b);
        return (a > b) ? a : b;
    endfunction

    // SETTLE lasts at least as long as the trim synchroniser, so that a
    // reset with SETTLE_CYCLES = 0 still sees the trim pins before searching
    localparam int SETTLE_LEAST = 3;
    localparam int SETTLE_END   = larger(SETTLE_CYCLES, SETTLE_LEAST);
    localparam int START_END    = larger(START_CYCLES, SETTLE_LEAST);
    localparam int START_SPARE  = larger(START_END - SETTLE_END, 0);

    // timer widths, from the largest count that each one compares with
    localparam int PARK_MOST     = 510;
    localparam int TIMER_MOST    = larger(larger(larger(START_END, SETTLE_END), larger(WAIT_CYCLES, PARK_MOST)),
                                          larger(larger(RESET_CYCLES, RESET_TIMEOUT), ARM_CYCLES));
    localparam int TIMER_WIDTH   = $clog2(TIMER_MOST + 1);
    localparam int REFRESH_WIDTH = $clog2(larger(REFRESH_CYCLES, 1) + 1);

    // ------------------------------------------------------------------------
    // parameter checks
    // ------------------------------------------------------------------------
    if (START_CYCLES < 0 || SETTLE_CYCLES < 0 || WAIT_CYCLES < 1 || RESET_CYCLES < 1
        || RESET_TIMEOUT < 0 || ARM_CYCLES < 0 || REFRESH_CYCLES < 0
        || TIMER_MOST >= 2 ** TIMER_WIDTH || REFRESH_CYCLES >= 2 ** REFRESH_WIDTH) begin : g_timer_check
        $fatal(1, "conversion_control: a wait parameter is negative or does not fit its timer");
    end
    if (SEARCH_TIMEOUT < 1 || SEARCH_TIMEOUT > 511 || SYNC_CYCLES < 0 || 255 + SYNC_CYCLES > 511) begin : g_count_check
        $fatal(1, "conversion_control: SEARCH_TIMEOUT or SYNC_CYCLES does not fit the 9-bit count");
    end
    if (N_SEARCH < 1 || N_SEARCH > 128 || N_SEARCH != 2 ** LOG2_SEARCH) begin : g_search_check
        $fatal(1, "conversion_control: N_SEARCH must be a power of two from 1 to 128");
    end

    // ------------------------------------------------------------------------
    // reset and input synchronisers
    // ------------------------------------------------------------------------
    logic [1:0] reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire reset_n = reset_sync[1];

    logic [1:0] cmp_sync, force_sync;
    logic [8:0] trim_meta, trim_sync;
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cmp_sync   <= '0;
            force_sync <= '0;
            trim_meta  <= '0;
            trim_sync  <= '0;
        end else begin
            cmp_sync   <= {cmp_sync[0], cmp};
            force_sync <= {force_sync[0], force_in};
            trim_meta  <= {bl, slope};
            trim_sync  <= trim_meta;
        end
    wire cmp_s   = cmp_sync[1];
    wire force_s = force_sync[1];

    // ------------------------------------------------------------------------
    // state
    // ------------------------------------------------------------------------
    typedef enum logic [2:0] {SETTLE, SEARCH, PARK, IDLE, WAIT, RESET, RUN, LATCH} state_t;
    typedef enum logic [1:0] {PHASE_RESET, PHASE_RUN} phase_t;

    state_t     state;
    phase_t     phase;
    logic [8:0]  count;
    logic [8:0]  trim_seen;
    logic        force_pending;
    logic        force_last;
    logic        ramp_run_q;
    logic        park_extend;
    logic        after_reset;

    // timers, each as wide as its largest count
    logic [TIMER_WIDTH-1:0]   timer;
    logic [REFRESH_WIDTH-1:0] refresh_timer;

    // search statistics
    logic [$clog2(N_SEARCH+1)-1:0] searches;
    logic [15:0] search_sum;
    logic [8:0]  search_min, search_max;
    logic        search_bad;
    logic [8:0]  park_cycles;
    logic        park_odd;

    wire trim_changed = (trim_sync != trim_seen);

    // the wait from reset ends after a SETTLE started now would
    wire start_outlasts = (timer < TIMER_WIDTH'(START_SPARE));

    // average of the searches in half cycles, rounded, plus the offset
    logic [16:0] average_half;
    logic signed [17:0] park_target;
    always_comb begin
        average_half = (({1'b0, search_sum} << 1) + 17'(N_SEARCH / 2)) >> LOG2_SEARCH;
        park_target  = $signed({1'b0, average_half}) + 18'(OFFSET);
        if (park_target < 2)        park_target = 2;
        else if (park_target > 511) park_target = 511;
    end

    // one finished search, counted in cycles from the ramp's release
    task automatic record_search(input logic [8:0] value, input logic timed_out);
        search_sum <= search_sum + 16'(value);
        if (value < search_min) search_min <= value;
        if (value > search_max) search_max <= value;
        if (timed_out) search_bad <= 1'b1;
        searches <= searches + 1'b1;
        phase    <= PHASE_RESET;
        timer    <= '0;
        ramp_run_q <= 1'b0;
        ramp_rst <= 1'b1;
    endtask

    task automatic start_search();
        state      <= SEARCH;
        phase      <= PHASE_RESET;
        timer      <= '0;
        searches   <= '0;
        search_sum <= '0;
        search_min <= '1;
        search_max <= '0;
        search_bad <= 1'b0;
        ramp_rst   <= 1'b1;
        ramp_run_q <= 1'b0;
        peak       <= 1'b0;
    endtask

    task automatic start_settle();
        state     <= SETTLE;
        timer     <= '0;
        after_reset <= 1'b0;
        trim_seen <= trim_sync;
        ramp_rst  <= 1'b0;
        ramp_run_q <= 1'b0;
        peak      <= 1'b0;
    endtask

    task automatic start_park();
        state    <= PARK;
        phase    <= PHASE_RESET;
        timer    <= '0;
        ramp_rst <= 1'b1;
        ramp_run_q <= 1'b0;
        peak     <= 1'b0;
    endtask

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state         <= SETTLE;
            phase         <= PHASE_RESET;
            timer         <= '0;
            refresh_timer <= '0;
            after_reset   <= 1'b1;
            count         <= '0;
            trim_seen     <= '0;
            force_pending <= 1'b0;
            force_last    <= 1'b0;
            searches      <= '0;
            search_sum    <= '0;
            search_min    <= '1;
            search_max    <= '0;
            search_bad    <= 1'b0;
            park_cycles     <= 9'd2;
            park_odd      <= 1'b0;
            peak          <= 1'b0;
            ramp_rst      <= 1'b0;
            ramp_run_q    <= 1'b0;
            code          <= '0;
            valid         <= 1'b0;
        end else begin
            // both timers stop at full scale instead of wrapping
            if (timer != '1)         timer         <= timer + 1'b1;
            if (refresh_timer != '1) refresh_timer <= refresh_timer + 1'b1;

            // FORCE is latched in every state and clears VALID at once
            force_last <= force_s;
            if (force_s && !force_last) begin
                force_pending <= 1'b1;
                valid         <= 1'b0;
            end

            case (state)
                // START_CYCLES after reset, SETTLE_CYCLES after a trim change;
                // a change during the start keeps its wait when that ends later
                SETTLE:
                    if (trim_changed) begin
                        trim_seen <= trim_sync;
                        if (!after_reset || !start_outlasts) begin
                            timer       <= '0;
                            after_reset <= 1'b0;
                        end
                    end else if (after_reset ? timer >= TIMER_WIDTH'(START_END)
                                             : timer >= TIMER_WIDTH'(SETTLE_END)) begin
                        start_search();
                    end

                SEARCH: case (phase)
                    PHASE_RESET:
                        if (timer >= TIMER_WIDTH'(RESET_CYCLES - 1) && cmp_s) begin
                            phase    <= PHASE_RUN;
                            ramp_rst <= 1'b0;
                            ramp_run_q <= 1'b1;
                            count    <= 9'd1;
                        end else if (timer >= TIMER_WIDTH'(RESET_TIMEOUT)) begin
                            // baseline below VRST: the search counts 0
                            record_search(9'd0, 1'b0);
                        end
                    default:
                        if (!cmp_s) begin
                            record_search(count, 1'b0);
                        end else if (count >= 9'(SEARCH_TIMEOUT)) begin
                            record_search(count, 1'b1);
                        end else begin
                            count <= count + 9'd1;
                        end
                endcase

                PARK: case (phase)
                    PHASE_RESET:
                        if (timer >= TIMER_WIDTH'(RESET_CYCLES - 1)) begin
                            phase    <= PHASE_RUN;
                            timer    <= '0;
                            ramp_rst <= 1'b0;
                            ramp_run_q <= 1'b1;
                        end
                    default:
                        // an odd park ends half a cycle later on the falling edge
                        if (timer >= TIMER_WIDTH'(park_cycles - 9'd1)) begin
                            ramp_run_q <= 1'b0;
                            state    <= IDLE;
                            timer    <= '0;
                        end
                endcase

                IDLE:
                    if (trim_changed) begin
                        start_settle();
                    end else if (force_pending) begin
                        // a code latched since FORCE was raised is withdrawn,
                        // so VALID rises once more for the forced code
                        force_pending <= 1'b0;
                        state         <= WAIT;
                        timer         <= '0;
                        peak          <= 1'b1;
                        valid         <= 1'b0;
                    end else if (refresh_timer >= REFRESH_WIDTH'(REFRESH_CYCLES)) begin
                        start_search();
                    end else if (cmp_s && timer >= TIMER_WIDTH'(ARM_CYCLES)) begin
                        state <= WAIT;
                        timer <= '0;
                        peak  <= 1'b1;
                        valid <= 1'b0;
                    end

                WAIT:
                    if (timer >= TIMER_WIDTH'(WAIT_CYCLES - 1)) begin
                        state    <= RESET;
                        timer    <= '0;
                        ramp_rst <= 1'b1;
                    end

                RESET:
                    if (timer >= TIMER_WIDTH'(RESET_CYCLES - 1) && cmp_s) begin
                        state    <= RUN;
                        ramp_rst <= 1'b0;
                        ramp_run_q <= 1'b1;
                        count    <= 9'd1;
                    end else if (timer >= TIMER_WIDTH'(RESET_TIMEOUT)) begin
                        // empty conversion: CMP never rose
                        state    <= LATCH;
                        ramp_rst <= 1'b0;
                        count    <= '0;
                    end

                RUN:
                    if (!cmp_s || count >= 9'(255 + SYNC_CYCLES)) begin
                        state    <= LATCH;
                        ramp_run_q <= 1'b0;
                    end else begin
                        count <= count + 9'd1;
                    end

                default: begin
                    // the synchroniser's cycles are taken off; a real code is never 0
                    if (count == '0)                     code <= 8'd0;
                    else if (count <= 9'(SYNC_CYCLES))   code <= 8'd1;
                    else                                 code <= 8'(count - 9'(SYNC_CYCLES));
                    if (!(force_s && !force_last)) valid <= 1'b1;
                    peak <= 1'b0;
                    if (trim_changed) start_settle();
                    else              start_park();
                end
            endcase

            // accepted searches set the park level and restart the refresh period
            if (state == SEARCH && searches == $bits(searches)'(N_SEARCH)) begin
                if (!search_bad && (search_max - search_min) <= 9'(SPREAD)) begin
                    park_cycles     <= 9'(park_target[8:1]);
                    park_odd      <= park_target[0];
                    refresh_timer <= '0;
                    start_park();
                end else begin
                    start_search();
                end
            end
        end

    // half-cycle extension of an odd park
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) park_extend <= 1'b0;
        else          park_extend <= ramp_run_q && park_odd && state == PARK && phase == PHASE_RUN;

    assign ramp_run = ramp_run_q | park_extend;
    assign busy     = (state != IDLE) || force_pending;

endmodule
