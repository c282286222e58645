// ============================================================================
// control_bench.sv : conversion control with transistor-bench settings
// ============================================================================
`timescale 1ns / 1ps

// Two searches, no settle or start wait and a 40 us refresh keep the channel
// decks short; their operating point starts with the baseline holder settled.
module control_bench (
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

    conversion_control #(
        .N_SEARCH       (2),
        .SETTLE_CYCLES  (0),
        .START_CYCLES   (0),
        .REFRESH_CYCLES (2000)
    ) control (.*);

endmodule
