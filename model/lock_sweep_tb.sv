`timescale 1ns / 1ns

module lock_sweep_tb;

    localparam longint PERIOD_NS = 1000;
    localparam int STEPS = 450;
    localparam int LIMIT = 4096;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic scan_out, pdm, coarse_lock, fine_lock;
    real cs_static_pf = 1.5;
    real cs_signal_pf = 0.0;
    real scales [3] = '{0.9, 1.0, 1.1};

    readout_top dut (
        .clk(clk),
        .rst_n(rst_n),
        .test_mode(1'b1),
        .scan_en(1'b0),
        .scan_in(1'b0),
        .force_codes(1'b0),
        .cs_static_pf(cs_static_pf),
        .cs_signal_pf(cs_signal_pf),
        .scan_out(scan_out),
        .pdm(pdm),
        .coarse_lock(coarse_lock),
        .fine_lock(fine_lock)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // fine code at which the charge equation balances for the locked coarse code
    function automatic real balance_code(input real static_pf, input real scale,
                                         input integer code_c);
        real x;
        x = 1.0 - ((static_pf + dut.analog.pad_pf) / scale - dut.analog.cc_unit_pf * code_c)
                  / (2.0 * dut.analog.ca_pf);
        return (x - dut.analog.vctrl_low) / dut.analog.vctrl_span * 255.0;
    endfunction

    // test-mode locks from reset over the static range at three MIM scales
    initial begin
        real error, worst, worst_pf, worst_scale;
        integer unlocked, points, edges;

        worst = 0.0;
        worst_pf = 0.0;
        worst_scale = 0.0;
        unlocked = 0;
        points = 0;
        foreach (scales[s]) begin
            dut.analog.mim_scale = scales[s];
            for (int step = 0; step <= STEPS; step++) begin
                cs_static_pf = 1.5 + 4.5 * step / STEPS;
                rst_n = 1'b0;
                repeat (2) @(negedge clk);
                rst_n = 1'b1;
                edges = 0;
                while (fine_lock !== 1'b1 && edges < LIMIT) begin
                    @(posedge clk);
                    edges++;
                end
                points++;
                if (fine_lock !== 1'b1) begin
                    unlocked++;
                end else begin
                    error = dut.fine - balance_code(cs_static_pf, scales[s], dut.coarse);
                    if ((error < 0.0 ? -error : error) > (worst < 0.0 ? -worst : worst)) begin
                        worst = error;
                        worst_pf = cs_static_pf;
                        worst_scale = scales[s];
                    end
                end
            end
        end

        $display("lock_points = %0d", points);
        $display("unlocked_points = %0d", unlocked);
        $display("worst_fine_error_codes = %.1f", worst);
        $display("worst_at_pf = %.2f", worst_pf);
        $display("worst_at_mim_scale = %.1f", worst_scale);
        if (unlocked != 0)
            $fatal(1, "%0d test-mode searches did not lock within %0d edges", unlocked, LIMIT);
        $finish;
    end

endmodule
