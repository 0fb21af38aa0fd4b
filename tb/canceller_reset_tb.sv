`timescale 1ns / 1ps

module canceller_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int TEST_WINDOW = 16;
    localparam int COARSE_WINDOW = 16384;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic scan_en = 1'bx;
    logic scan_in = 1'bx;
    logic force_codes = 1'bx;
    logic decision = 1'bx;
    logic test_high = 1'bx;
    logic test_low = 1'bx;

    logic [16:0] test_outputs;
    logic [16:0] normal_outputs;

    // one canceller in each mode, every input unknown until reset

    canceller test_dut (
        .clk(clk), .rst_n(rst_n), .test_mode(test_high), .scan_en(scan_en),
        .scan_in(scan_in), .force_codes(force_codes), .decision(decision),
        .coarse(test_outputs[16:13]), .fine(test_outputs[12:5]), .int_rst(test_outputs[4]),
        .pdm(test_outputs[3]), .coarse_lock(test_outputs[2]), .fine_lock(test_outputs[1]),
        .scan_out(test_outputs[0])
    );

    canceller normal_dut (
        .clk(clk), .rst_n(rst_n), .test_mode(test_low), .scan_en(scan_en),
        .scan_in(scan_in), .force_codes(force_codes), .decision(decision),
        .coarse(normal_outputs[16:13]), .fine(normal_outputs[12:5]), .int_rst(normal_outputs[4]),
        .pdm(normal_outputs[3]), .coarse_lock(normal_outputs[2]), .fine_lock(normal_outputs[1]),
        .scan_out(normal_outputs[0])
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic int unknown_bits(input logic [16:0] outputs);
        int count;
        count = 0;
        foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    // fixed-seed decisions once reset is asserted
    int seed = 7;

    always @(posedge clk) begin
        #30;
        if (rst_n === 1'b0 || rst_n === 1'b1) decision = $random(seed);
    end

    // X or Z output bits on every clock edge of two windows after release
    int test_unknown = 0;
    int normal_unknown = 0;
    int edges = 0;

    initial begin
        repeat (3) @(posedge clk);
        #100 rst_n = 1'b0;
        test_high = 1'b1;
        test_low = 1'b0;
        scan_en = 1'b0;
        scan_in = 1'b0;
        force_codes = 1'b0;
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        repeat (4 * COARSE_WINDOW) begin
            @(posedge clk or negedge clk);
            #2;
            if (edges < 4 * TEST_WINDOW) test_unknown += unknown_bits(test_outputs);
            normal_unknown += unknown_bits(normal_outputs);
            edges++;
        end

        $display("test mode: %0d unknown output bits over %0d clock edges", test_unknown, 4 * TEST_WINDOW);
        $display("normal mode: %0d unknown output bits over %0d clock edges", normal_unknown, edges);
        $display("unknown_outputs = %0d", test_unknown + normal_unknown);
        $finish;
    end

endmodule
