`timescale 1ns / 1ns

module lock_tb;

    localparam longint PERIOD_NS = 1000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic scan_out, pdm, coarse_lock, fine_lock;
    real cs_static_pf = 3.0;
    real cs_signal_pf = 0.0;

    // The five-MSB rule can lock within 2^-8 of full scale of the balance,
    // 3.3 fine steps, so three codes either side are accepted.
    integer coarse_expected = 5;
    integer fine_expected = 85;
    integer fine_tolerance = 3;
    longint limit = 2 ** 21;
    longint release_ns, coarse_cycles, fine_cycles;
    integer failures = 0;

    readout_top dut (
        .clk(clk),
        .rst_n(rst_n),
        .test_mode(1'b0),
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

    // /proc counts in USER_HZ, which Linux fixes at 100 for user space
    function automatic real cpu_seconds();
        integer file, count;
        longint pid, parent, group, session, terminal, foreground, flags;
        longint minor, child_minor, major, child_major, user, system;
        string command, state;

        file = $fopen("/proc/self/stat", "r");
        if (file == 0)
            return -1.0;
        count = $fscanf(file, "%d %s %s %d %d %d %d %d %d %d %d %d %d %d %d",
                        pid, command, state, parent, group, session, terminal, foreground,
                        flags, minor, child_minor, major, child_major, user, system);
        $fclose(file);
        return count == 15 ? (user + system) / 100.0 : -1.0;
    endfunction

    // edges from reset release up to the one on which a flag rose
    function automatic longint cycles_since_release();
        return ($time - release_ns + PERIOD_NS / 2) / PERIOD_NS;
    endfunction

    initial begin
        real cpu;

        void'($value$plusargs("cs_pf=%f", cs_static_pf));
        void'($value$plusargs("coarse_expected=%d", coarse_expected));
        void'($value$plusargs("fine_expected=%d", fine_expected));
        void'($value$plusargs("fine_tolerance=%d", fine_tolerance));
        void'($value$plusargs("limit=%d", limit));

        // reset released on a falling edge, between two rising ones
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        release_ns = $time;

        coarse_cycles = -1;
        fine_cycles = -1;
        fork
            begin
                wait (coarse_lock === 1'b1);
                coarse_cycles = cycles_since_release();
                wait (fine_lock === 1'b1);
                fine_cycles = cycles_since_release();
            end
            #(limit * PERIOD_NS);
        join_any
        disable fork;

        cpu = cpu_seconds();
        $display("cs_static_pf = %.3f", cs_static_pf);
        $display("coarse_lock_cycles = %0d", coarse_cycles);
        $display("fine_lock_cycles = %0d", fine_cycles);
        $display("coarse_code = %0d", dut.coarse);
        $display("fine_code = %0d", dut.fine);
        if (cpu >= 0.0)
            $display("cpu_s = %.2f", cpu);
        else
            $display("note: /proc/self/stat gave no CPU time");

        if (fine_cycles < 0) begin
            $display("error: no fine lock within %0d cycles", limit);
            failures = failures + 1;
        end
        if (dut.coarse != coarse_expected) begin
            $display("error: coarse code %0d, expected %0d", dut.coarse, coarse_expected);
            failures = failures + 1;
        end
        if (dut.fine > fine_expected + fine_tolerance || dut.fine + fine_tolerance < fine_expected) begin
            $display("error: fine code %0d, expected %0d within %0d", dut.fine, fine_expected, fine_tolerance);
            failures = failures + 1;
        end
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "model lock failed");
        $finish;
    end

endmodule
