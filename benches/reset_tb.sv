// Sequencer reset test

`timescale 1ns / 1fs

// One reset case on a sequencer of its own, whose flip-flops start unknown
// PERIOD_AT is the period in which reset is asserted a second time (-1: power-up only), in its
// first or second half. CLOCK_STOPPED stops the clock from the fall of rst_n to after its release.
module reset_case #(
    parameter integer CLOCK_STOPPED = 0,
    parameter integer PERIOD_AT = -1,
    parameter integer SECOND_HALF = 0,
    parameter integer SEED = 1
) (
    output integer unknown,
    output integer unknown_at_start,
    output logic   done
);

    localparam real PERIOD = 6.25;
    localparam real QUARTER = PERIOD / 4.0;
    localparam real SAMPLE = 0.25;                  // ns between samples
    localparam integer RESET_CYCLES = 7;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic sign_in = 1'b0;
    logic cal_en = 1'b0;
    logic cal_sign = 1'b0;
    logic idle, track, refresh, decide, pos, neg, stack, ready, sign;
    logic clock_on = 1'b0;
    logic watching = 1'b0;
    integer period = -1;
    integer seed = SEED;

    sequencer u_sequencer (
        .clk(clk), .rst_n(rst_n), .sign_in(sign_in), .cal_en(cal_en), .cal_sign(cal_sign),
        .idle(idle), .track(track), .refresh(refresh), .decide(decide), .pos(pos), .neg(neg),
        .stack(stack), .ready(ready), .sign(sign)
    );

    // Count the outputs that are X or Z at one sampled time
    function automatic integer count_unknown;
        logic [8:0] outputs;
        integer bit_index;
        outputs = {idle, track, refresh, decide, pos, neg, stack, ready, sign};
        count_unknown = 0;
        for (bit_index = 0; bit_index < 9; bit_index = bit_index + 1)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                count_unknown = count_unknown + 1;
    endfunction

    // Sample every output from the first fall of rst_n on
    always begin
        #(SAMPLE);
        if (watching && count_unknown() > 0) begin
            if (unknown < 8)
                $display("UNKNOWN %m at %0.3f ns, clock %s, period %0d: idle track refresh decide pos neg stack ready sign %b%b%b%b%b%b%b%b%b",
                         $realtime, CLOCK_STOPPED ? "stopped" : "running", period,
                         idle, track, refresh, decide, pos, neg, stack, ready, sign);
            unknown = unknown + count_unknown();
        end
    end

    // Free-running clock, numbering the periods from the first edge after release
    always begin
        #(2 * QUARTER);
        if (clock_on) begin
            clk = ~clk;
            if (clk) begin
                if (!rst_n)
                    period = -1;
                else
                    period = (period < 0) ? 0 : (period + 1) % 8;
                sign_in = $random(seed);
            end
        end
    end

    // Hold reset, with the clock running or stopped
    // Reset is asserted a quarter period off the clock's grid, so it is released a quarter period
    // from an edge, and a stopped clock starts again an eighth of a period later, off the grid too.
    task automatic hold_reset;
        rst_n = 1'b0;
        watching = 1'b1;
        period = -1;
        if (CLOCK_STOPPED)
            clock_on = 1'b0;
        #(RESET_CYCLES * PERIOD) rst_n = 1'b1;
        #(QUARTER / 2.0) clock_on = 1'b1;
    endtask

    initial begin
        unknown = 0;
        done = 1'b0;
        clock_on = !CLOCK_STOPPED;

        // Power up with rst_n unknown, and assert it before the first clock edge
        #(QUARTER);
        unknown_at_start = count_unknown();
        hold_reset;

        // Assert reset again in the given period and half
        if (PERIOD_AT >= 0) begin
            wait (period == PERIOD_AT);
            #((SECOND_HALF ? 3.0 : 1.0) * QUARTER) hold_reset;
        end

        // Run two conversions after the last release
        wait (period == 0);
        repeat (16) @(posedge clk);
        #(QUARTER);
        done = 1'b1;
    end

endmodule

module reset_tb;

    localparam integer CASES = 2 + 32;

    integer unknown [CASES];
    integer unknown_at_start [CASES];
    logic   done [CASES];

    // Power-up alone, clock running and stopped
    reset_case #(.CLOCK_STOPPED(0)) power_up_running (
        .unknown(unknown[0]), .unknown_at_start(unknown_at_start[0]), .done(done[0]));
    reset_case #(.CLOCK_STOPPED(1)) power_up_stopped (
        .unknown(unknown[1]), .unknown_at_start(unknown_at_start[1]), .done(done[1]));

    // A second reset in each half of each period, clock running and stopped
    for (genvar index = 0; index < 32; index++) begin : in_period
        reset_case #(
            .CLOCK_STOPPED(index / 16),
            .PERIOD_AT((index / 2) % 8),
            .SECOND_HALF(index % 2),
            .SEED(index + 2)
        ) test (
            .unknown(unknown[index + 2]), .unknown_at_start(unknown_at_start[index + 2]),
            .done(done[index + 2]));
    end

    initial begin
        integer index, total, started_unknown;
        string  clock, half;

        // Wait for every case, each to its own end
        for (index = 0; index < CASES; index = index + 1)
            wait (done[index] === 1'b1);

        total = 0;
        started_unknown = 0;
        for (index = 0; index < CASES; index = index + 1) begin
            total = total + unknown[index];
            if (unknown_at_start[index] == 8)
                started_unknown = started_unknown + 1;
            clock = "running";
            half = "first";
            if (index < 2) begin
                if (index == 1)
                    clock = "stopped";
                $display("reset: power-up, clock %s: %0d unknown", clock, unknown[index]);
            end else begin
                if ((index - 2) / 16 == 1)
                    clock = "stopped";
                if ((index - 2) % 2 == 1)
                    half = "second";
                $display("reset: clock %s, asserted in period %0d (%s half): %0d unknown",
                         clock, ((index - 2) / 2) % 8, half, unknown[index]);
            end
        end
        $display("reset: %0d of %0d cases had every output unknown before reset", started_unknown, CASES);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
