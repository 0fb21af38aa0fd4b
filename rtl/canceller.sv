// One-nanosecond precision is kept for d_cosim, which reports a time reversal
// whenever ngspice steps back by more than one tick.
`timescale 1ns / 1ns

// The comparator bit and the force pin are named decision and force_codes,
// because bit and force are SystemVerilog keywords.
module canceller #(
    parameter int WINDOW_BITS = 14,
    parameter int TEST_WINDOW_BITS = 4,
    parameter int LATENCY = 3,
    parameter logic [7:0] FINE_HOLD = 8'd213
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic       scan_en,
    input  logic       scan_in,
    input  logic       force_codes,
    input  logic       decision,
    output logic [3:0] coarse,
    output logic [7:0] fine,
    output logic       int_rst,
    output logic       pdm,
    output logic       coarse_lock,
    output logic       fine_lock,
    output logic       scan_out
);

    // The first LATENCY decisions registered in a window come from the
    // previous code and from the reset cycle, so 2^n - LATENCY are counted,
    // the last one on the window's final edge through ones_total. That number
    // is odd, and starting the counter at one sets its MSB (bit n-1) on a
    // strict majority of ones.
    localparam logic [WINDOW_BITS-1:0] ONES_PRESET = 1;

    logic [WINDOW_BITS-1:0] cycle;
    logic [WINDOW_BITS-1:0] ones;
    logic [WINDOW_BITS-1:0] ones_total;
    logic [1:0] step;
    logic window_end;
    logic counted;
    logic majority;

    // window timing
    assign window_end = test_mode ? &cycle[TEST_WINDOW_BITS-1:0] : &cycle;
    assign counted = cycle >= LATENCY;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            int_rst <= 1'b1;
        end else begin
            cycle <= window_end ? '0 : cycle + 1'b1;
            int_rst <= window_end;
        end
    end

    // ones counter
    assign ones_total = ones + decision;
    assign majority = test_mode ? ones_total[TEST_WINDOW_BITS-1] : ones_total[WINDOW_BITS-1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ones <= ONES_PRESET;
        else if (window_end)
            ones <= ONES_PRESET;
        else if (counted)
            ones <= ones_total;
    end

    // coarse successive approximation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= 4'b1000;
            step <= 2'd3;
            coarse_lock <= 1'b0;
        end else if (window_end && !coarse_lock) begin
            coarse[step] <= majority;
            if (step == 2'd0) begin
                coarse_lock <= 1'b1;
            end else begin
                coarse[step - 1'b1] <= 1'b1;
                step <= step - 1'b1;
            end
        end
    end

    // raw bitstream out
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pdm <= 1'b0;
        else
            pdm <= decision;
    end

    assign fine = FINE_HOLD;
    assign fine_lock = 1'b0;
    assign scan_out = 1'b0;

endmodule
