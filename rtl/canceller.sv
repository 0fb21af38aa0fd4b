// One-nanosecond precision is kept for d_cosim, which reports a time reversal
// whenever ngspice steps back by more than one tick.
`timescale 1ns / 1ns

// The comparator bit and the force pin are named decision and force_codes,
// because bit and force are SystemVerilog keywords.
module canceller #(
    parameter int COARSE_WINDOW_BITS = 14,
    parameter int FINE_WINDOW_BITS = 16,
    parameter int TEST_WINDOW_BITS = 4,
    parameter int ACCUMULATOR_BITS = 13,
    parameter int LATENCY = 3,
    parameter logic [7:0] FINE_HOLD = 8'd213,
    parameter logic [7:0] FINE_START = 8'd128,
    parameter int FIRST_STEP_LOG = 5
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
    // the last one on the window's final edge. That number is odd, and
    // starting the ones counter at one sets its MSB (bit n-1) on a strict
    // majority of ones.
    localparam logic [COARSE_WINDOW_BITS-1:0] ONES_PRESET = 1;
    localparam logic signed [ACCUMULATOR_BITS-1:0] SUM_MAX = {1'b0, {(ACCUMULATOR_BITS-1){1'b1}}};
    localparam logic signed [ACCUMULATOR_BITS-1:0] SUM_MIN = {1'b1, {(ACCUMULATOR_BITS-1){1'b0}}};

    logic [FINE_WINDOW_BITS-1:0] cycle;
    logic [COARSE_WINDOW_BITS-1:0] ones;
    logic [COARSE_WINDOW_BITS-1:0] ones_total;
    logic signed [ACCUMULATOR_BITS-1:0] sum;
    logic signed [ACCUMULATOR_BITS-1:0] sum_total;

    logic [3:0] search_coarse;
    logic [7:0] search_fine;
    logic [1:0] coarse_step;
    logic [2:0] fine_step_log;
    logic       last_down;
    logic       moved;

    logic [11:0] shadow;
    logic [11:0] forced_codes;
    logic        forced;
    logic        toggle;

    logic window_end;
    logic counted;
    logic searching;
    logic force_rise;
    logic force_fall;
    logic majority;
    logic fine_majority;
    logic sum_small;
    logic [3:0] coarse_next;
    logic [7:0] fine_next;
    logic [1:0] coarse_step_next;
    logic [2:0] fine_step_log_next;
    logic       last_down_next;
    logic       moved_next;
    logic       reversal;
    logic       fine_locking;
    logic [8:0] step;
    logic [8:0] target;
    logic       target_outside;
    logic [7:0] target_code;

    // modes and window timing
    assign force_rise = force_codes && !forced;
    assign force_fall = !force_codes && forced;
    assign searching = !forced && !fine_lock;
    assign counted = cycle >= LATENCY;

    assign window_end = test_mode ? &cycle[TEST_WINDOW_BITS-1:0]
                      : coarse_lock ? &cycle[FINE_WINDOW_BITS-1:0]
                      : &cycle[COARSE_WINDOW_BITS-1:0];

    // A rise or fall of force starts a fresh window with one reset cycle, in
    // which the codes change; the window counter rests while the codes are
    // frozen or forced.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            int_rst <= 1'b1;
            forced <= 1'b0;
        end else begin
            forced <= force_codes;
            if (force_rise || force_fall) begin
                cycle <= '0;
                int_rst <= 1'b1;
            end else if (searching) begin
                cycle <= window_end ? '0 : cycle + 1'b1;
                int_rst <= window_end && !fine_locking;
            end else begin
                int_rst <= 1'b0;
            end
        end
    end

    // ones counter and signed accumulator
    assign ones_total = ones + decision;
    assign majority = test_mode ? ones_total[TEST_WINDOW_BITS-1] : ones_total[COARSE_WINDOW_BITS-1];

    always_comb begin
        if (decision && sum == SUM_MAX)
            sum_total = SUM_MAX;
        else if (!decision && sum == SUM_MIN)
            sum_total = SUM_MIN;
        else
            sum_total = decision ? sum + 1'b1 : sum - 1'b1;
    end

    // In normal mode a 2^16 fine window would wrap the ones counter, so the
    // fine direction is the accumulator's sign there.
    assign fine_majority = test_mode ? majority : !sum_total[ACCUMULATOR_BITS-1];
    assign sum_small = (sum_total[ACCUMULATOR_BITS-1 -: 5] == 5'b00000)
                    || (sum_total[ACCUMULATOR_BITS-1 -: 5] == 5'b11111);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ones <= ONES_PRESET;
            sum <= '0;
        end else if (window_end || force_rise || force_fall) begin
            ones <= ONES_PRESET;
            sum <= '0;
        end else if (searching && counted) begin
            ones <= ones_total;
            sum <= sum_total;
        end
    end

    // coarse successive approximation, then fine up/down search
    // A majority of ones keeps a coarse bit and lowers the fine code. Past
    // either end the coarse code takes a carry and the fine search restarts
    // at its centre, unless the coarse code is already at its own end; there
    // the fine code stays at its end, so a stuck decision cannot cycle the
    // bank.
    assign reversal = moved && fine_majority != last_down;
    assign fine_locking = searching && window_end && coarse_lock
                       && ((!test_mode && sum_small) || (reversal && fine_step_log == 3'd0));

    assign step = 9'd1 << (reversal ? fine_step_log - 1'b1 : fine_step_log);
    assign target = fine_majority ? {1'b0, search_fine} - step : {1'b0, search_fine} + step;
    assign target_outside = target[8];
    assign target_code = target[7:0];

    always_comb begin
        coarse_next = search_coarse;
        fine_next = search_fine;
        coarse_step_next = coarse_step;
        fine_step_log_next = reversal ? fine_step_log - 1'b1 : fine_step_log;
        last_down_next = fine_majority;
        moved_next = 1'b1;

        if (!coarse_lock) begin
            coarse_next = (search_coarse & ~(4'b0001 << coarse_step))
                        | ({3'b000, majority} << coarse_step);
            if (coarse_step != 2'd0) begin
                coarse_next = coarse_next | (4'b0001 << (coarse_step - 1'b1));
                coarse_step_next = coarse_step - 1'b1;
            end else begin
                fine_next = FINE_START;
            end
            fine_step_log_next = fine_step_log;
            last_down_next = last_down;
            moved_next = moved;
        end else if (!target_outside) begin
            fine_next = target_code;
        end else if (fine_majority ? search_coarse != 4'd15 : search_coarse != 4'd0) begin
            coarse_next = fine_majority ? search_coarse + 1'b1 : search_coarse - 1'b1;
            fine_next = FINE_START;
            fine_step_log_next = FIRST_STEP_LOG[2:0];
            moved_next = 1'b0;
        end else begin
            fine_next = fine_majority ? 8'd0 : 8'd255;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_coarse <= 4'b1000;
            search_fine <= FINE_HOLD;
            coarse_step <= 2'd3;
            coarse_lock <= 1'b0;
            fine_step_log <= FIRST_STEP_LOG[2:0];
            last_down <= 1'b0;
            moved <= 1'b0;
            fine_lock <= 1'b0;
        end else if (fine_locking && !force_rise) begin
            fine_lock <= 1'b1;
        end else if (searching && window_end && !force_rise) begin
            search_coarse <= coarse_next;
            search_fine <= fine_next;
            coarse_step <= coarse_step_next;
            fine_step_log <= fine_step_log_next;
            last_down <= last_down_next;
            moved <= moved_next;
            if (!coarse_lock && coarse_step == 2'd0)
                coarse_lock <= 1'b1;
        end
    end

    // shadow register, scan and forced codes
    // Capture pauses while force is high, so that codes shifted in before
    // force rises are still there at the rise.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shadow <= '0;
            forced_codes <= '0;
        end else begin
            if (scan_en)
                shadow <= {shadow[10:0], scan_in};
            else if (!force_codes && !forced)
                shadow <= {coarse, fine};
            if (force_rise)
                forced_codes <= shadow;
        end
    end

    assign scan_out = shadow[11];
    assign {coarse, fine} = forced ? forced_codes : {search_coarse, search_fine};

    // bitstream out
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pdm <= 1'b0;
            toggle <= 1'b0;
        end else begin
            toggle <= !toggle;
            pdm <= (test_mode || fine_lock) ? decision : toggle;
        end
    end

endmodule
