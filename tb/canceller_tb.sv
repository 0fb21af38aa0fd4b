`timescale 1ns / 1ps

module canceller_tb;

    localparam real PERIOD = 1000.0;
    localparam int TEST_WINDOW = 16;
    localparam int COARSE_WINDOW = 16384;
    localparam int FINE_WINDOW = 65536;
    localparam int LATENCY = 3;
    localparam int CYCLE_LIMIT = 1 << 21;
    localparam int TEST_LIMIT = 256 * TEST_WINDOW;
    localparam logic [7:0] FINE_HOLD = 8'd213;
    localparam real NORMAL_FINE_TOLERANCE = 3.5;
    localparam real TEST_FINE_TOLERANCE = 32.0;

    logic clk = 1'b0;
    logic rst_n;
    logic test_mode;
    logic scan_en;
    logic scan_in;
    logic force_codes;
    logic decision;
    logic model_decision;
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

    real sensor_pf = 3.0;
    real signal_pf = 0.0;

    readout_model model (
        .clk(clk),
        .coarse(coarse),
        .fine(fine),
        .int_rst(int_rst),
        .cs_static_pf(sensor_pf),
        .cs_signal_pf(signal_pf),
        .decision(model_decision)
    );

    always #(PERIOD / 2) clk = ~clk;

    // decision source
    typedef enum {FROM_MODEL, STUCK_HIGH, STUCK_LOW, FROM_PATTERN} source_type;
    source_type source = FROM_MODEL;
    int pattern_ones [$];
    int window = 0;
    int position = 0;

    function automatic int window_length();
        if (test_mode) return TEST_WINDOW;
        return coarse_lock === 1'b1 ? FINE_WINDOW : COARSE_WINDOW;
    endfunction

    // ones spread evenly over the counted decisions, as a modulator spreads
    // them, so that the saturating accumulator sees a real window
    function automatic logic spread(input int index, input int ones, input int counted);
        return (longint'(index + 1) * ones) / counted != (longint'(index) * ones) / counted;
    endfunction

    // The decisions registered on the three edges after a reset edge belong
    // to the previous code and to the reset cycle. They are driven as X, so
    // that a canceller which counts one of them ends on unknown codes.
    // A pattern gives the number of ones among the counted decisions of each
    // window from reset release; the model drives the windows after it.
    always @(posedge clk) begin
        #30;
        if (rst_n !== 1'b1) begin
            window = 1;
            position = 1;
        end else if (int_rst === 1'b1) begin
            window++;
            position = 1;
        end else begin
            position++;
        end

        if (position <= LATENCY)
            decision = 1'bx;
        else if (source == STUCK_HIGH)
            decision = 1'b1;
        else if (source == STUCK_LOW)
            decision = 1'b0;
        else if (source == FROM_PATTERN && window <= pattern_ones.size())
            decision = spread(position - LATENCY - 1, pattern_ones[window-1],
                              window_length() - LATENCY);
        else
            decision = model_decision;
    end

    // pdm is compared with the decision that the same edge registered
    logic registered;

    always @(posedge clk) registered <= decision;

    // codes change only on an edge that starts a reset cycle, so that no
    // counted phase 2 ever sees a code in transit
    int code_changes_outside_reset = 0;
    logic [11:0] code_before = 'x;

    always @(posedge clk) begin
        #2;
        if ({coarse, fine} !== code_before && !$isunknown(code_before) && int_rst !== 1'b1)
            code_changes_outside_reset++;
        code_before = {coarse, fine};
    end

    task automatic report(input string name, input int errors, input string detail);
        if (errors == 0) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s: %s (%0d errors)", name, detail, errors);
        end
    endtask

    // fine code at which the charge equation balances, as a real number
    function automatic real balance_code(input real static_pf, input real scale,
                                         input logic [3:0] code_c);
        real x;
        x = 1.0 - ((static_pf + 0.5) / scale - 0.4 * code_c) / 2.0;
        return (x - 0.15) / 0.30 * 255.0;
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    task automatic set_sensor(input real static_pf, input real scale);
        sensor_pf = static_pf;
        model.mim_scale = scale;
    endtask

    task automatic start(input logic mode, input source_type from);
        rst_n = 1'b0;
        test_mode = mode;
        scan_en = 1'b0;
        scan_in = 1'b0;
        force_codes = 1'b0;
        source = from;
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // SAR patterns that end the coarse search on a chosen code
    task automatic coarse_pattern(input logic mode, input logic [3:0] code_c);
        int counted;
        counted = (mode ? TEST_WINDOW : COARSE_WINDOW) - LATENCY;
        pattern_ones.delete();
        for (int bit_index = 3; bit_index >= 0; bit_index--)
            pattern_ones.push_back(code_c[bit_index] ? (counted + 1) / 2 : (counted - 1) / 2);
    endtask

    // Runs from reset until fine lock and checks the search on every edge;
    // the codes and the edges of both locks are returned.
    task automatic run_search(input logic mode, input int limit, output int errors,
                              output int coarse_edge, output int fine_edge,
                              output logic [3:0] coarse_at_lock);
        int edges;
        logic pdm_before;
        errors = 0;
        edges = 0;
        coarse_edge = 0;
        fine_edge = 0;
        coarse_at_lock = 'x;
        pdm_before = 1'b1;

        while (fine_lock !== 1'b1 && edges < limit) begin
            @(posedge clk);
            #2;
            edges++;
            if ($isunknown({coarse, fine, int_rst, coarse_lock, fine_lock})) errors++;
            if (coarse_lock !== 1'b1 && fine !== FINE_HOLD) errors++;
            if (coarse_lock === 1'b1 && coarse_edge == 0) begin
                coarse_edge = edges;
                coarse_at_lock = coarse;
            end
            if (fine_lock === 1'b1) fine_edge = edges;
            if (mode === 1'b0 && fine_lock !== 1'b1 && pdm === pdm_before) errors++;
            if (mode === 1'b1 && pdm !== registered) errors++;
            pdm_before = pdm;
        end
    endtask

    // frozen codes, no integrator reset and the raw bit on pdm after a lock
    task automatic check_frozen(input int cycles, inout int errors);
        logic [11:0] codes;
        codes = {coarse, fine};
        repeat (cycles) begin
            @(posedge clk);
            #2;
            if ({coarse, fine} !== codes || int_rst !== 1'b0) errors++;
            if (coarse_lock !== 1'b1 || fine_lock !== 1'b1) errors++;
            if (pdm !== registered) errors++;
        end
    endtask

    // one lock from reset, ending on the ideal codes
    task automatic lock_case(input string name, input logic mode, input real static_pf,
                             input real scale, input logic [3:0] expected_coarse,
                             input logic [3:0] start_coarse);
        int errors;
        int coarse_edge;
        int fine_edge;
        logic [3:0] coarse_at_lock;
        real target;
        real tolerance;
        set_sensor(static_pf, scale);
        if (start_coarse !== 4'bxxxx) begin
            coarse_pattern(mode, start_coarse);
            start(mode, FROM_PATTERN);
        end else begin
            start(mode, FROM_MODEL);
        end
        run_search(mode, mode ? TEST_LIMIT : CYCLE_LIMIT, errors, coarse_edge, fine_edge, coarse_at_lock);

        // Normal mode may lock on the accumulator's five MSBs anywhere the
        // mean is below 2^-8 of full scale (3.3 codes). A test-mode majority
        // of 13 decisions from reset carries the modulator's start, which
        // leaves up to one first step of the fine search (32 codes).
        target = balance_code(static_pf, scale, expected_coarse);
        tolerance = mode ? TEST_FINE_TOLERANCE : NORMAL_FINE_TOLERANCE;
        if (fine_lock !== 1'b1) errors++;
        if (coarse_edge != 4 * (mode ? TEST_WINDOW : COARSE_WINDOW)) errors++;
        if (start_coarse !== 4'bxxxx && coarse_at_lock !== start_coarse) errors++;
        if (coarse !== expected_coarse) errors++;
        if (distance(fine, target) > tolerance) errors++;
        if (fine_lock === 1'b1) check_frozen(2 * TEST_WINDOW, errors);
        source = FROM_MODEL;
        report(name, errors,
               $sformatf("coarse %0d after %0d edges, codes %0d and %0d after %0d edges (ideal %0d and %.1f)",
                         coarse_at_lock, coarse_edge, coarse, fine, fine_edge, expected_coarse, target));
    endtask

    // a decision stuck at one level from reset
    task automatic stuck_case(input string name, input logic mode, input source_type from,
                              input int fine_windows);
        int errors;
        int coarse_changes;
        int edges;
        logic [3:0] coarse_end;
        logic [7:0] fine_end;
        logic [3:0] last_coarse;
        int resets;
        errors = 0;
        coarse_changes = 0;
        resets = 0;
        coarse_end = from == STUCK_HIGH ? 4'd15 : 4'd0;
        fine_end = from == STUCK_HIGH ? 8'd0 : 8'd255;
        set_sensor(3.0, 1.0);
        start(mode, from);
        edges = 4 * (mode ? TEST_WINDOW : COARSE_WINDOW) + fine_windows * (mode ? TEST_WINDOW : FINE_WINDOW);
        last_coarse = 4'b1000;
        repeat (edges) begin
            @(posedge clk);
            #2;
            if (coarse !== last_coarse) begin
                coarse_changes++;
                if (last_coarse == coarse_end) errors++;
            end
            last_coarse = coarse;
            if (int_rst === 1'b1) resets++;
            if (fine_lock !== 1'b0) errors++;
        end
        if (coarse !== coarse_end || fine !== fine_end) errors++;
        if (resets != 4 + fine_windows) errors++;
        report(name, errors, $sformatf("codes %0d and %0d after %0d windows, %0d coarse changes",
                                       coarse, fine, 4 + fine_windows, coarse_changes));
    endtask

    // one fine window of a given majority after a patterned coarse search
    task automatic first_fine_window_case(input string name, input logic mode, input int ones,
                                          input logic [7:0] expected_fine);
        int errors;
        int window_length;
        errors = 0;
        window_length = mode ? TEST_WINDOW : FINE_WINDOW;
        set_sensor(3.0, 1.0);
        coarse_pattern(mode, 4'd5);
        pattern_ones.push_back(ones);
        start(mode, FROM_PATTERN);
        wait (coarse_lock === 1'b1);
        @(negedge clk);
        if (fine !== 8'd128) errors++;
        repeat (window_length - 1) @(posedge clk);
        #2;
        if (int_rst !== 1'b0 || fine !== 8'd128) errors++;
        @(posedge clk);
        #2;
        if (int_rst !== 1'b1 || fine_lock !== 1'b0 || fine !== expected_fine) errors++;
        source = FROM_MODEL;
        report(name, errors, $sformatf("fine %0d, fine_lock %b after the first fine window",
                                       fine, fine_lock));
    endtask

    // patterned coarse search alone
    task automatic coarse_pattern_case(input string name, input logic mode, input logic [3:0] code_c);
        int errors;
        errors = 0;
        set_sensor(3.0, 1.0);
        coarse_pattern(mode, code_c);
        start(mode, FROM_PATTERN);
        repeat (4 * (mode ? TEST_WINDOW : COARSE_WINDOW)) @(posedge clk);
        #2;
        if (coarse_lock !== 1'b1 || coarse !== code_c || fine !== 8'd128) errors++;
        source = FROM_MODEL;
        report(name, errors, $sformatf("coarse %0d, coarse_lock %b", coarse, coarse_lock));
    endtask

    // scan chain
    task automatic shift(input logic [11:0] value_in, output logic [11:0] value_out);
        @(negedge clk);
        scan_en = 1'b1;
        for (int i = 11; i >= 0; i--) begin
            scan_in = value_in[i];
            #1 value_out[i] = scan_out;
            @(posedge clk);
            #1;
            if (i > 0) @(negedge clk);
        end
    endtask

    // integrator resets and code changes over some cycles
    task automatic watch(input int cycles, output int resets, output int changes);
        logic [11:0] codes;
        resets = 0;
        changes = 0;
        codes = {coarse, fine};
        repeat (cycles) begin
            @(posedge clk);
            #2;
            if (int_rst === 1'b1) resets++;
            if ({coarse, fine} !== codes) changes++;
            codes = {coarse, fine};
        end
    endtask

    // force edge on a falling clock edge, then the reset cycle it gives
    task automatic force_edge(input logic level, input logic [11:0] expected, inout int errors);
        int resets;
        int changes;
        @(negedge clk);
        force_codes = level;
        scan_en = 1'b0;
        @(posedge clk);
        #2;
        if (int_rst !== 1'b1 || {coarse, fine} !== expected) errors++;
        if (level === 1'b1) begin
            watch(3 * TEST_WINDOW, resets, changes);
            if (resets != 0 || changes != 0) errors++;
        end
    endtask

    // scan and force after a test-mode lock
    task automatic force_after_lock_case();
        int errors;
        int resets;
        int changes;
        int coarse_edge;
        int fine_edge;
        logic [3:0] coarse_at_lock;
        logic [11:0] locked;
        logic [11:0] scanned;
        logic [11:0] first = {4'd9, 8'd77};
        logic [11:0] second = {4'd3, 8'd200};

        set_sensor(3.0, 1.0);
        start(1'b1, FROM_MODEL);
        run_search(1'b1, 1000, errors, coarse_edge, fine_edge, coarse_at_lock);
        locked = {coarse, fine};
        watch(TEST_WINDOW, resets, changes);
        report("locked codes held", errors + resets + changes,
               $sformatf("codes %0d and %0d, %0d resets and %0d changes after fine lock",
                         coarse, fine, resets, changes));

        errors = 0;
        shift(first, scanned);
        if (scanned !== locked) errors++;
        if ({coarse, fine} !== locked || int_rst !== 1'b0) errors++;
        report("scan out of both codes", errors,
               $sformatf("scanned %h against %h", scanned, locked));

        errors = 0;
        force_edge(1'b1, first, errors);
        report("force after fine lock", errors,
               $sformatf("codes %0d and %0d, one reset cycle, then none", coarse, fine));

        errors = 0;
        shift(second, scanned);
        watch(TEST_WINDOW, resets, changes);
        if (scanned !== first || resets != 0 || changes != 0 || {coarse, fine} !== first) errors++;
        scan_en = 1'b0;
        report("shift while forced", errors,
               $sformatf("codes %0d and %0d kept, %0d resets, %0d changes", coarse, fine, resets, changes));

        errors = 0;
        force_edge(1'b0, locked, errors);
        watch(2 * TEST_WINDOW, resets, changes);
        if (resets != 0 || changes != 0) errors++;
        report("force lowered after lock", errors,
               $sformatf("codes %0d and %0d, one reset cycle, then none", coarse, fine));

        errors = 0;
        shift(second, scanned);
        force_edge(1'b1, second, errors);
        force_edge(1'b0, locked, errors);
        report("new forced codes", errors, "loaded by lowering and raising force again");
    endtask

    // force raised and lowered in the middle of a fine window
    task automatic force_mid_window_case();
        int errors;
        int resets;
        int changes;
        int coarse_edge;
        int fine_edge;
        logic [3:0] coarse_at_lock;
        logic [11:0] searching;
        logic [11:0] scanned;
        logic [11:0] value = {4'd12, 8'd34};
        errors = 0;
        set_sensor(3.0, 1.0);
        start(1'b1, FROM_MODEL);
        wait (coarse_lock === 1'b1);
        repeat (TEST_WINDOW + 2) @(posedge clk);
        shift(value, scanned);
        repeat (3) @(posedge clk);
        searching = {coarse, fine};

        force_edge(1'b1, value, errors);
        if (fine_lock !== 1'b0) errors++;
        force_edge(1'b0, searching, errors);
        watch(TEST_WINDOW, resets, changes);
        if (resets != 1) errors++;
        run_search(1'b1, 1000, errors, coarse_edge, fine_edge, coarse_at_lock);
        if (fine_lock !== 1'b1 || coarse !== 4'd5 || distance(fine, 85.0) > TEST_FINE_TOLERANCE) errors++;
        report("force mid-window", errors,
               $sformatf("search held while forced, then locked on %0d and %0d", coarse, fine));
    endtask

    initial begin
        lock_case("test 3.0 pF typ", 1'b1, 3.0, 1.0, 4'd5, 4'bxxxx);
        lock_case("test 1.5 pF wcs", 1'b1, 1.5, 1.1, 4'd1, 4'bxxxx);
        lock_case("test 1.5 pF bcs", 1'b1, 1.5, 0.9, 4'd2, 4'bxxxx);
        lock_case("test 6.0 pF wcs", 1'b1, 6.0, 1.1, 4'd11, 4'bxxxx);
        lock_case("test 6.0 pF bcs", 1'b1, 6.0, 0.9, 4'd15, 4'bxxxx);

        lock_case("test carry down from coarse 6, 3.0 pF typ", 1'b1, 3.0, 1.0, 4'd5, 4'd6);
        lock_case("test carry up from coarse 4, 3.0 pF typ", 1'b1, 3.0, 1.0, 4'd5, 4'd4);
        lock_case("test carry down from coarse 6, 2.55 pF bcs", 1'b1, 2.55, 0.9, 4'd5, 4'd6);
        lock_case("test carry up from coarse 4, 2.55 pF bcs", 1'b1, 2.55, 0.9, 4'd5, 4'd4);

        stuck_case("test decision stuck high", 1'b1, STUCK_HIGH, 40);
        stuck_case("test decision stuck low", 1'b1, STUCK_LOW, 40);
        first_fine_window_case("test 6 ones of 13 at code 128", 1'b1, 6, 8'd160);
        first_fine_window_case("test 7 ones of 13 at code 128", 1'b1, 7, 8'd96);
        coarse_pattern_case("normal coarse majority 8191 of 16381", 1'b0, 4'd9);
        first_fine_window_case("normal 33423 ones of 65533 at code 128", 1'b0, 33423, 8'd96);
        first_fine_window_case("normal 32110 ones of 65533 at code 128", 1'b0, 32110, 8'd160);

        force_after_lock_case();
        force_mid_window_case();

        lock_case("normal 3.0 pF typ", 1'b0, 3.0, 1.0, 4'd5, 4'bxxxx);
        lock_case("normal 1.5 pF wcs", 1'b0, 1.5, 1.1, 4'd1, 4'bxxxx);
        lock_case("normal 6.0 pF bcs", 1'b0, 6.0, 0.9, 4'd15, 4'bxxxx);
        stuck_case("normal decision stuck high", 1'b0, STUCK_HIGH, 4);

        report("codes change only in reset cycles", code_changes_outside_reset,
               "every code change of all cases above");
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
