`timescale 1ns / 1ns

module equations_tb;

    localparam longint PERIOD_NS = 1000;
    localparam int COUNTED = 4096;

    logic clk = 1'b0;
    logic int_rst = 1'b1;
    logic decision;
    logic [3:0] coarse = 4'd5;
    logic [7:0] fine = 8'd85;
    real cs_static_pf = 3.0;
    real cs_signal_pf = 0.0;

    integer failures = 0;

    readout_model dut (
        .clk(clk),
        .coarse(coarse),
        .fine(fine),
        .int_rst(int_rst),
        .cs_static_pf(cs_static_pf),
        .cs_signal_pf(cs_signal_pf),
        .decision(decision)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    task automatic check(input string name, input real value, input real expected);
        real error_pct;

        error_pct = 100.0 * (value - expected) / expected;
        $display("%0s = %.5f", name, value);
        $display("%0s_error_pct = %.3f", name, error_pct);
        if (error_pct > 1.0 || error_pct < -1.0) begin
            $display("error: %0s is %.5f against %.5f", name, value, expected);
            failures = failures + 1;
        end
    endtask

    initial begin
        real zero_output, signal_output, per_pf, full_scale, previous;
        real step_one, step_zero, density;
        integer ones, zeros;
        logic [1:4] latency_bits;

        // held codes 5 and 85 cancel 3.0 pF exactly, at 1.2 V by default
        @(negedge clk);
        @(negedge clk);
        int_rst = 1'b0;
        repeat (8) @(posedge clk);
        #(PERIOD_NS / 10) zero_output = dut.fe_output;

        cs_signal_pf = 0.5;
        repeat (16) @(posedge clk);
        #(PERIOD_NS / 10) signal_output = dut.fe_output;
        per_pf = (signal_output - zero_output) / 0.5;
        check("fe_sample_v_per_pf", per_pf, 0.5 * dut.supply / 1.2);

        // mean step of integrator 1 for each decision that it integrated
        full_scale = 5.0 / 6.0 * dut.supply;
        step_one = 0.0;
        step_zero = 0.0;
        ones = 0;
        zeros = 0;
        repeat (COUNTED) begin
            previous = dut.integrator1;
            @(posedge clk);
            #(PERIOD_NS / 10);
            if (dut.latched) begin
                step_one = step_one + dut.integrator1 - previous;
                ones = ones + 1;
            end else begin
                step_zero = step_zero + dut.integrator1 - previous;
                zeros = zeros + 1;
            end
        end
        check("int1_step_one_v", step_one / ones, 0.2 * (signal_output - full_scale));
        check("int1_step_zero_v", step_zero / zeros, 0.2 * (signal_output + full_scale));

        density = 1.0 * ones / COUNTED;
        check("ones_density", density, 0.5 * (1.0 + signal_output / full_scale));

        // Codes set on edge k with int_rst high in cycle k: the decision of
        // edge k+1 is the old code's, that of k+2 is taken on the reset
        // integrator 2, and the first of the new codes is registered at k+3.
        // The old codes overload to zeros and the new ones to ones at 6 pF and -1 pF.
        cs_static_pf = 6.0;
        cs_signal_pf = -1.0;
        coarse = 4'd15;
        fine = 8'd0;
        repeat (64) @(posedge clk);
        #1;
        coarse = 4'd0;
        fine = 8'd255;
        int_rst = 1'b1;
        for (int edge_index = 1; edge_index <= 4; edge_index++) begin
            @(posedge clk);
            latency_bits[edge_index] = decision;
            #1 int_rst = 1'b0;
        end
        $display("decisions after the code edge = %b", latency_bits);
        if (latency_bits !== 4'b0011) begin
            $display("error: decisions after the code edge are %b, not 0011", latency_bits);
            failures = failures + 1;
        end

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "model equations failed");
        $finish;
    end

endmodule
