`timescale 1ns / 1ns

// The force pin is named force_codes, because force is a SystemVerilog keyword.
module readout_top (
    input  logic clk,
    input  logic rst_n,
    input  logic test_mode,
    input  logic scan_en,
    input  logic scan_in,
    input  logic force_codes,
    input  real  cs_static_pf,
    input  real  cs_signal_pf,
    output logic scan_out,
    output logic pdm,
    output logic coarse_lock,
    output logic fine_lock
);

    logic [3:0] coarse;
    logic [7:0] fine;
    logic int_rst;
    logic decision;

    canceller logic_block (
        .clk(clk),
        .rst_n(rst_n),
        .test_mode(test_mode),
        .scan_en(scan_en),
        .scan_in(scan_in),
        .force_codes(force_codes),
        .decision(decision),
        .coarse(coarse),
        .fine(fine),
        .int_rst(int_rst),
        .pdm(pdm),
        .coarse_lock(coarse_lock),
        .fine_lock(fine_lock),
        .scan_out(scan_out)
    );

    readout_model analog (
        .clk(clk),
        .coarse(coarse),
        .fine(fine),
        .int_rst(int_rst),
        .cs_static_pf(cs_static_pf),
        .cs_signal_pf(cs_signal_pf),
        .decision(decision)
    );

endmodule
