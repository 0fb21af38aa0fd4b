`timescale 1ns / 1ps

module canceller_tb;

    localparam real PERIOD = 1000.0;
    localparam real VDD = 1.2;
    localparam real VCM = 0.6;
    localparam real PAD_PF = 0.5;
    localparam real UNIT_PF = 0.4;
    localparam real CA_PF = 1.0;
    localparam real CF_PF = 1.2;
    localparam int TEST_WINDOW = 16;
    localparam int NORMAL_WINDOW = 16384;
    localparam int LATENCY = 3;

    logic clk = 1'b0;
    logic rst_n;
    logic test_mode;
    logic scan_en;
    logic scan_in;
    logic force_codes;
    logic decision;
    logic [3:0] coarse;
    logic [7:0] fine;
    logic int_rst;
    logic pdm;
    logic coarse_lock;
    logic fine_lock;
    logic scan_out;

    int passed = 0;
    int failed = 0;

    canceller dut (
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

    always #(PERIOD / 2) clk = ~clk;

    // sensor and decision source
    real sensor_pf = 3.0;
    real mim_scale = 1.0;
    bit model_enabled = 1'b0;
    bit use_pattern = 1'b0;
    int pattern_window = 0;
    int pattern_cycle = 0;
    bit pattern_keep [0:3];

    real x1 = 0.0;
    real x2 = 0.0;
    real feedback = 0.0;
    logic history [0:LATENCY-2];

    function automatic real residual_input(input logic [3:0] code_c, input logic [7:0] code_f);
        real vctrl;
        real charge;
        vctrl = VDD * (0.15 + 0.30 * code_f / 255.0);
        charge = VCM * (sensor_pf + PAD_PF)
               - (VDD - VCM) * code_c * UNIT_PF * mim_scale
               - (VDD - vctrl) * CA_PF * mim_scale;
        return (charge / (CF_PF * mim_scale)) / (5.0 / 6.0 * VDD);
    endfunction

    function automatic real clip(input real value);
        if (value > 4.0) return 4.0;
        if (value < -4.0) return -4.0;
        return value;
    endfunction

    // Every decision the canceller must discard (reset cycle, and in the
    // pattern cases also the cycles in flight) is driven as X, so that
    // counting one corrupts the code.
    function automatic logic pattern_decision(input int window_length);
        int counted;
        int ones;
        counted = window_length - LATENCY;
        if (pattern_cycle < 1 || pattern_cycle > counted || pattern_window > 3)
            return 1'bx;
        ones = pattern_keep[pattern_window] ? (counted + 1) / 2 : (counted - 1) / 2;
        return pattern_cycle <= ones;
    endfunction

    // second-order modulator, three-edge latency
    always @(posedge clk) begin
        logic next;
        real u;
        #1;
        if (int_rst !== 1'b0) begin
            x1 = 0.0;
            x2 = 0.0;
            feedback = 0.0;
            next = 1'bx;
            if (int_rst === 1'b1 && rst_n === 1'b1) pattern_window++;
            pattern_cycle = 0;
        end else begin
            pattern_cycle++;
            u = residual_input(coarse, fine);
            x1 = clip(x1 + 0.5 * (u - feedback));
            x2 = clip(x2 + 0.5 * (x1 - feedback));
            feedback = (x2 >= 0.0) ? 1.0 : -1.0;
            next = x2 >= 0.0;
        end
        if (use_pattern)
            next = pattern_decision(test_mode ? TEST_WINDOW : NORMAL_WINDOW);
        #14;
        if (model_enabled) decision <= history[LATENCY-2];
        for (int i = LATENCY - 2; i > 0; i--) history[i] = history[i-1];
        history[0] = next;
    end

    // a code may change only on the edge that starts a reset cycle, so that
    // no counted phase 2 ever sees a code in transit
    int code_changes_outside_reset = 0;
    logic [11:0] code_before = 'x;

    always @(posedge clk) begin
        #1;
        if ({coarse, fine} !== code_before && !$isunknown(code_before) && int_rst !== 1'b1)
            code_changes_outside_reset++;
        code_before = {coarse, fine};
    end

    function automatic int unknown_outputs();
        logic [16:0] outputs;
        int count;
        outputs = {coarse, fine, int_rst, pdm, coarse_lock, fine_lock, scan_out};
        count = 0;
        foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic report(input string name, input int errors, input string detail);
        if (errors == 0) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s (%0d errors)", name, detail, errors);
        end
    endtask

    task automatic start(input logic mode);
        rst_n = 1'b0;
        test_mode = mode;
        scan_en = 1'b0;
        scan_in = 1'b0;
        force_codes = 1'b0;
        pattern_window = 0;
        model_enabled = 1'b1;
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // one search from reset
    task automatic search(input string name, input logic mode, input int limit,
                          input logic [3:0] expected);
        int window_length;
        int edges;
        int errors;
        int window;
        logic [3:0] mask;
        window_length = mode ? TEST_WINDOW : NORMAL_WINDOW;
        errors = 0;
        edges = 0;
        start(mode);

        while (coarse_lock !== 1'b1 && edges < limit + 2 * window_length) begin
            @(posedge clk);
            #2;
            edges++;
            if (int_rst !== (edges % window_length == 0)) errors++;
            if (fine !== 8'd213) errors++;
            if (^{coarse, coarse_lock} === 1'bx) errors++;
            if (pdm !== decision) errors++;
            window = edges / window_length;
            if (coarse_lock !== 1'b1 && window < 4) begin
                mask = 4'b1111 >> window;
                if ((coarse & mask) !== (4'b1000 >> window)) errors++;
            end
        end
        if (edges > limit) errors++;
        if (coarse !== expected) errors++;

        repeat (2 * window_length) begin
            @(posedge clk);
            #2;
            if (coarse !== expected || coarse_lock !== 1'b1) errors++;
            if (fine_lock !== 1'b0 || scan_out !== 1'b0) errors++;
        end
        report(name, errors, $sformatf("coarse %0d (expected %0d), lock after %0d edges",
                                       coarse, expected, edges));
    endtask

    task automatic sensor_case(input string name, input real cs, input real scale,
                               input logic mode, input int limit, input logic [3:0] expected);
        sensor_pf = cs;
        mim_scale = scale;
        use_pattern = 1'b0;
        search(name, mode, limit, expected);
    endtask

    task automatic pattern_case(input string name, input logic mode, input logic [3:0] keep);
        use_pattern = 1'b1;
        for (int i = 0; i < 4; i++) pattern_keep[i] = keep[3-i];
        search(name, mode, 4 * (mode ? TEST_WINDOW : NORMAL_WINDOW), keep);
        use_pattern = 1'b0;
    endtask

    // reset in the middle of a search
    task automatic midway_reset_case();
        int errors;
        errors = 0;
        sensor_pf = 3.0;
        mim_scale = 1.0;
        use_pattern = 1'b0;
        start(1'b1);
        repeat (24) @(posedge clk);
        #100 rst_n = 1'b0;
        #10;
        if (coarse !== 4'b1000 || int_rst !== 1'b1 || coarse_lock !== 1'b0) errors++;
        report("asynchronous reset", errors, $sformatf("coarse %0d, int_rst %b after rst_n fell",
                                                       coarse, int_rst));
        search("test 3.0 pF typ after reset", 1'b1, 80, 4'd5);
    endtask

    // every input unknown before reset
    task automatic reset_case();
        int unknown_in_reset;
        int unknown_after;
        rst_n = 1'bx;
        test_mode = 1'bx;
        scan_en = 1'bx;
        scan_in = 1'bx;
        force_codes = 1'bx;
        decision = 1'bx;
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b0;
        #10 unknown_in_reset = unknown_outputs();
        test_mode = 1'b1;
        scan_en = 1'b0;
        scan_in = 1'b0;
        force_codes = 1'b0;
        decision = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #2 unknown_after = unknown_outputs();
        $display("unknown_outputs = %0d", unknown_in_reset + unknown_after);
        report("reset", unknown_in_reset + unknown_after,
               $sformatf("%0d unknown in reset, %0d after release", unknown_in_reset, unknown_after));
    endtask

    initial begin
        foreach (history[i]) history[i] = 1'bx;
        reset_case();

        sensor_case("test 3.0 pF typ", 3.0, 1.0, 1'b1, 80, 4'd5);
        sensor_case("test 1.5 pF wcs", 1.5, 1.1, 1'b1, 80, 4'd1);
        sensor_case("test 1.5 pF bcs", 1.5, 0.9, 1'b1, 80, 4'd2);
        sensor_case("test 6.0 pF wcs", 6.0, 1.1, 1'b1, 80, 4'd11);
        sensor_case("test 6.0 pF bcs", 6.0, 0.9, 1'b1, 80, 4'd15);
        sensor_case("normal 3.0 pF typ", 3.0, 1.0, 1'b0, 4 * NORMAL_WINDOW, 4'd5);

        midway_reset_case();

        pattern_case("test majority 7 of 13", 1'b1, 4'b1010);
        pattern_case("test majority 6 of 13", 1'b1, 4'b0101);
        pattern_case("normal majority 8191 of 16381", 1'b0, 4'b1001);

        report("codes change only in reset cycles", code_changes_outside_reset,
               "every coarse or fine change of all cases above");

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
