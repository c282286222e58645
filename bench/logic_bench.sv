// ============================================================================
// logic_bench.sv : self-checking bench of the conversion control
// ============================================================================
`timescale 1ns / 1ps

// Behavioural front end with fixed typical figures: 100 mV/fC at the peak,
// VRST 22 mV below the baseline, 139 mV/us ramp, 40 ns comparator delay.
module front_end_behaviour #(
    parameter real VBL       = 0.700,
    parameter real VRST      = 0.678,
    parameter real BL_STEP   = 0.00139,
    parameter real GAIN      = 0.100,
    parameter real SLOPE_VUS = 0.139,
    parameter real CMP_DELAY = 40.0
) (
    input  logic       peak,
    input  logic       ramp_rst,
    input  logic       ramp_run,
    input  logic [4:0] bl,
    input  logic [3:0] slope,
    output logic       cmp
);
    real offset_v = 0.0;
    real charge_fc = 0.0;
    real hit_time = -1.0e9;
    real shaper, held, ramp = VRST;
    logic cmp_now = 1'b0;

    task automatic hit(input real fc);
        charge_fc = fc;
        hit_time  = $realtime;
    endtask

    // CR-RC2 shape peaking 1 us after the hit
    function automatic real pulse(input real t_us);
        return (t_us > 0.0) ? charge_fc * GAIN * t_us * t_us * $exp(2.0 - 2.0 * t_us) : 0.0;
    endfunction

    always #1 begin
        shaper = VBL + offset_v + (real'(bl) - 16.0) * BL_STEP + pulse(($realtime - hit_time) / 1000.0);
        if (!peak || shaper > held) held = shaper;
        if (ramp_rst) ramp = VRST;
        else if (ramp_run) ramp = ramp + SLOPE_VUS * 1.0e-3 * (1.0 + (real'(slope) - 7.5) * 0.012);
        cmp_now = held > ramp;
    end
    always @(cmp_now) cmp <= #(CMP_DELAY) cmp_now;
    initial cmp = 1'b0;
endmodule


module logic_bench;

    // ------------------------------------------------------------------------
    // clock, control and front end
    // ------------------------------------------------------------------------
    logic       clk = 1'b0, rst_n = 1'b0, force_in = 1'b0;
    logic [4:0] bl = 5'd16;
    logic [3:0] slope = 4'd8;
    wire        peak, ramp_rst, ramp_run, valid, busy, cmp;
    wire  [7:0] code;
    always #10 clk = ~clk;

    control_bench dut (.*);
    front_end_behaviour analog (.peak, .ramp_rst, .ramp_run, .bl, .slope, .cmp);

    // product settings: sixteen searches, a settle and a start wait above 16 bits
    localparam int START16  = 70000;
    localparam int SETTLE16 = 200;
    logic       rst16_n = 1'b0;
    logic [4:0] bl16 = 5'd16;
    wire        peak16, ramp_rst16, ramp_run16, valid16, busy16, cmp16;
    wire  [7:0] code16;
    conversion_control #(.SETTLE_CYCLES(SETTLE16), .START_CYCLES(START16), .REFRESH_CYCLES(4000)) product (
        .clk, .rst_n(rst16_n), .cmp(cmp16), .force_in(1'b0), .bl(bl16), .slope(4'd8),
        .peak(peak16), .ramp_rst(ramp_rst16), .ramp_run(ramp_run16), .code(code16),
        .valid(valid16), .busy(busy16));
    front_end_behaviour analog16 (.peak(peak16), .ramp_rst(ramp_rst16), .ramp_run(ramp_run16),
        .bl(bl16), .slope(4'd8), .cmp(cmp16));

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------
    int failures = 0;
    int unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %0t ns: %s", $realtime, what);
        end else begin
            $display("pass %0t ns: %s", $realtime, what);
        end
    endtask

    task automatic count_unknown(input string when);
        logic [12:0] outputs;
        outputs = {peak, ramp_rst, ramp_run, code, valid, busy};
        for (int i = 0; i < 13; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
        $display("outputs %s: %b", when, outputs);
    endtask

    task automatic wait_idle(input int limit_cycles, output bit idle);
        idle = 1'b0;
        for (int i = 0; i < limit_cycles; i++) begin
            @(posedge clk);
            if (!busy) begin
                idle = 1'b1;
                return;
            end
        end
    endtask

    // a new code: VALID must fall (hit or FORCE) and rise again
    task automatic wait_valid(input int limit_cycles, output bit seen);
        int i;
        seen = 1'b0;
        for (i = 0; i < limit_cycles && valid; i++) @(posedge clk);
        for (; i < limit_cycles; i++) begin
            @(posedge clk);
            if (valid) begin
                seen = 1'b1;
                return;
            end
        end
    endtask

    task automatic pulse_force();
        force_in = 1'b1;
        repeat (3) @(posedge clk);
        force_in = 1'b0;
    endtask

    // Counts the product's clock edges until it enters SEARCH, and moves its
    // BL once the count reaches change_at (0: at once).
    task automatic cycles_to_search(input int change_at, input logic [4:0] new_bl, output int cycles);
        cycles = 0;
        if (change_at == 0) bl16 = new_bl;
        while (product.state != product.SEARCH && cycles < 200000) begin
            @(posedge clk);
            #1 cycles++;
            if (cycles == change_at) bl16 = new_bl;
        end
    endtask

    // park level above the baseline in codes of 2.78 mV
    function automatic real threshold_codes();
        return (analog.ramp - analog.shaper) / 0.00278;
    endfunction

    bit   idle, seen, product_done = 1'b0;
    int   pedestal, code_6fc, conversions;
    real  threshold_plain;

    initial begin
        // reset: every output known while RST_N is low and after release
        repeat (3) @(posedge clk);
        count_unknown("in reset");
        #5 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        count_unknown("after release");

        // start-up search and park
        wait_idle(400, idle);
        check(idle, "BUSY falls after the start-up search and park");
        threshold_plain = threshold_codes();
        check(threshold_plain > 1.0 && threshold_plain < 8.0,
              $sformatf("idle threshold %.2f codes lies a few codes above the baseline", threshold_plain));

        // forced conversion gives the pedestal
        pulse_force();
        check(!valid, "VALID is low once FORCE is latched");
        wait_valid(600, seen);
        pedestal = code;
        check(seen && pedestal >= 5 && pedestal <= 14, $sformatf("forced conversion reads %0d", pedestal));
        wait_idle(200, idle);
        check(idle, "BUSY falls after the forced conversion");

        // 6 fC event
        analog.hit(6.0);
        wait_valid(900, seen);
        code_6fc = code;
        check(seen && code_6fc >= pedestal + 205 && code_6fc <= pedestal + 225,
              $sformatf("6 fC converts to %0d", code_6fc));
        wait_idle(200, idle);
        check(idle, "BUSY falls after the 6 fC conversion");
        check(valid && code == code_6fc, "CODE and VALID hold after the conversion");

        // 0.08 fC must not fire, 0.25 fC must
        repeat (200) @(posedge clk);
        analog.hit(0.08);
        conversions = 0;
        repeat (300) begin
            @(posedge clk);
            if (peak) conversions++;
        end
        check(conversions == 0, "0.08 fC does not fire");
        repeat (200) @(posedge clk);
        analog.hit(0.25);
        wait_valid(700, seen);
        check(seen && code > pedestal, $sformatf("0.25 fC converts to %0d", code));
        wait_idle(200, idle);

        // FORCE during a 6 fC conversion reads the pedestal
        repeat (200) @(posedge clk);
        analog.hit(6.0);
        repeat (100) @(posedge clk);
        pulse_force();
        wait_valid(900, seen);
        check(seen && code >= pedestal + 205, "the 6 fC event converts first");
        check(busy, "BUSY stays high while FORCE is pending");
        repeat (2) @(posedge clk);
        wait_valid(900, seen);
        check(seen && code >= pedestal - 1 && code <= pedestal + 1,
              $sformatf("FORCE during a conversion reads the pedestal (%0d)", code));
        wait_idle(200, idle);

        // FORCE raised during a search is framed by BUSY and VALID
        wait (dut.control.state == dut.control.SEARCH);
        repeat (3) @(posedge clk);
        pulse_force();
        check(busy && !valid, "FORCE during a search: BUSY high, VALID low");
        wait_valid(2000, seen);
        check(seen && code >= pedestal - 1 && code <= pedestal + 1, "FORCE during a search is served");
        wait_idle(200, idle);

        // SLOPE change settles and searches again
        slope = 4'd9;
        repeat (6) @(posedge clk);
        check(busy && (dut.control.state == dut.control.SETTLE || dut.control.state == dut.control.SEARCH),
              "a SLOPE change sends the control through SETTLE");
        wait_idle(400, idle);
        check(idle, "BUSY falls after the new search");
        slope = 4'd8;
        wait_idle(400, idle);

        // baseline below VRST at BL = 0: park by count, FORCE gives an empty conversion
        analog.offset_v = -0.015;
        bl = 5'd0;
        wait_idle(3000, idle);
        check(idle, "BUSY falls with the baseline below VRST");
        pulse_force();
        wait_valid(900, seen);
        check(seen && code == 8'd0, $sformatf("empty conversion gives CODE = 0 with VALID (%0d)", code));
        wait_idle(200, idle);
        check(idle, "BUSY falls after the empty conversion");

        wait (product_done);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // ------------------------------------------------------------------------
    // product settings
    // ------------------------------------------------------------------------
    // The edge counts below include the reset synchroniser and the compare
    // (3 after RST_N) or the trim synchroniser and the compare (4 after a
    // change of BL).
    int  start_cycles, settle_cycles;
    bit  idle16;
    real threshold16;

    initial begin
        repeat (3) @(posedge clk);
        #5 rst16_n = 1'b1;

        // start wait, kept through an early BL change
        cycles_to_search(1000, 5'd17, start_cycles);
        check(start_cycles == START16 + 3,
              $sformatf("first search %0d cycles after reset (START_CYCLES %0d, BL moved at 1000)",
                        start_cycles, START16));
        for (int i = 0; i < 3000 && busy16; i++) @(posedge clk);
        check(!busy16, "sixteen searches after the start wait reach IDLE");

        // a 1 fC hit during a refresh search leaves the threshold in place
        threshold16 = (analog16.ramp - analog16.shaper) / 0.00278;
        wait (product.state == product.SEARCH);
        repeat (5) @(posedge clk);
        analog16.hit(1.0);
        wait (product.state == product.IDLE);
        repeat (20) @(posedge clk);
        check((analog16.ramp - analog16.shaper) / 0.00278 > threshold16 - 1.0
              && (analog16.ramp - analog16.shaper) / 0.00278 < threshold16 + 1.0,
              $sformatf("threshold after a 1 fC hit during a search is %.2f codes against %.2f",
                        (analog16.ramp - analog16.shaper) / 0.00278, threshold16));

        // a BL change from IDLE waits SETTLE_CYCLES
        @(posedge clk);
        #1 cycles_to_search(0, 5'd16, settle_cycles);
        check(settle_cycles == SETTLE16 + 4,
              $sformatf("search %0d cycles after a BL change (SETTLE_CYCLES %0d)", settle_cycles, SETTLE16));
        for (int i = 0; i < 3000 && busy16; i++) @(posedge clk);
        check(!busy16, "the search after the BL change reaches IDLE");

        // a BL change late in the start wait ends SETTLE_CYCLES after the change
        rst16_n = 1'b0;
        repeat (3) @(posedge clk);
        #5 rst16_n = 1'b1;
        cycles_to_search(START16 - SETTLE16 / 2, 5'd17, start_cycles);
        check(start_cycles == START16 - SETTLE16 / 2 + SETTLE16 + 4,
              $sformatf("first search %0d cycles after reset with BL moved %0d cycles before the start's end",
                        start_cycles, SETTLE16 / 2));
        product_done = 1'b1;
    end

    initial begin
        #5ms;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
