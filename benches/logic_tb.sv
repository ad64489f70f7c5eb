// Sequencer logic bench

`timescale 1ns / 1fs

module logic_tb;

    localparam real PERIOD = 6.25;              // 160 MHz
    localparam real QUARTER = PERIOD / 4.0;
    localparam real GAIN = 1.87;
    localparam real SHIFT = 0.633;
    localparam real VCM = 0.9;
    localparam real TOLERANCE = 1.0e-9;         // V, the model is exact arithmetic
    localparam integer CONVERSIONS = 72;
    localparam integer RESET_CYCLES = 7;        // 43.75 ns, past the 30 ns that the boosters need

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal_en = 1'b0;
    logic cal_sign = 1'b0;
    real  inp = VCM;
    real  inn = VCM;
    real  outp, outn;
    logic sign, ready;

    kavos_model #(.GAIN(GAIN), .SHIFT(SHIFT), .VCM(VCM)) dut (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .cal_sign(cal_sign),
        .inp(inp), .inn(inn), .outp(outp), .outn(outn), .sign(sign), .ready(ready)
    );

    // Where the bench stands
    // period is -1 from the fall of rst_n to the first clock edge after its release.
    integer period = -1;
    integer conversion = 0;
    logic   second_half = 1'b0;
    logic   this_d1 = 1'b0;
    logic   last_d1 = 1'b0;
    real    held = 0.0;

    integer failures = 0;
    integer checks = 0;
    integer seed = 20;
    integer positive = 0;
    integer negative = 0;
    integer calibrated [2] = '{0, 0};

    // Name the conversion and period being checked
    function automatic string where;
        string half;
        half = second_half ? "second" : "first";
        if (period < 0)
            where = "in reset";
        else
            where = $sformatf("conversion %0d period %0d, %0s half", conversion, period, half);
    endfunction

    // Compare one output with its expected level
    task automatic expect_bit(input string name, input logic got, input logic want);
        checks = checks + 1;
        if (got !== want) begin
            failures = failures + 1;
            $display("FAIL %0.3f ns %s: %s is %b, expected %b", $realtime, where(), name, got, want);
        end
    endtask

    task automatic expect_real(input string name, input real got, input real want);
        checks = checks + 1;
        if (got > want + TOLERANCE || got < want - TOLERANCE) begin
            failures = failures + 1;
            $display("FAIL %0.3f ns %s: %s is %0.6f V, expected %0.6f V", $realtime, where(), name, got, want);
        end
    endtask

    // Check every output against the conversion table
    //   period  0-2    3       4                   5              6-7
    //   high    track  decide  pos|neg (2nd half)  pos|neg stack  pos|neg stack ready
    // refresh is high in the second half of period 1 alone.
    // sign takes this conversion's D1 at the end of decide and keeps it to the next one.
    task automatic check_outputs;
        logic idle_want, track_want, refresh_want, decide_want, shift_want, stack_want, ready_want, sign_want;
        real  residue_want;

        idle_want = (period < 0);
        track_want = (period >= 0 && period <= 2);
        refresh_want = (period == 1 && second_half);
        decide_want = (period == 3);
        shift_want = (period == 4 && second_half) || period >= 5;
        stack_want = (period >= 5);
        ready_want = (period >= 6);
        sign_want = (period >= 4) ? this_d1 : last_d1;

        expect_bit("idle", dut.idle, idle_want);
        expect_bit("track", dut.track, track_want);
        expect_bit("refresh", dut.refresh, refresh_want);
        expect_bit("decide", dut.decide, decide_want);
        expect_bit("pos", dut.pos, shift_want && this_d1);
        expect_bit("neg", dut.neg, shift_want && !this_d1);
        expect_bit("stack", dut.stack, stack_want);
        expect_bit("ready", ready, ready_want);
        expect_bit("sign", sign, sign_want);

        // The residue follows the input in track, holds vd, then stacks to G vd shifted by D1
        if (period >= 0) begin
            if (track_want)
                residue_want = inp - inn;
            else if (!stack_want)
                residue_want = held;
            else
                residue_want = GAIN * held - (this_d1 ? SHIFT : -SHIFT);
            expect_real("outp", outp, VCM + residue_want / 2.0);
            expect_real("outn", outn, VCM - residue_want / 2.0);
        end
    endtask

    task automatic set_input(input real vd);
        inp = VCM + vd / 2.0;
        inn = VCM - vd / 2.0;
    endtask

    // Run one clock period, checking in each half
    // The bench drives the clock itself, so a reset can land at either sampling point.
    task automatic begin_period;
        clk = 1'b1;
        period = (period < 0) ? 0 : (period + 1) % 8;
        if (period == 0) begin
            conversion = conversion + 1;
            last_d1 = this_d1;
        end
        second_half = 1'b0;
        #(QUARTER) check_outputs;
    endtask

    task automatic end_period;
        #(QUARTER) clk = 1'b0;
        second_half = 1'b1;
        #(QUARTER) check_outputs;
        #(QUARTER);
    endtask

    task automatic run_period;
        begin_period;
        end_period;
    endtask

    // Set up one conversion's input and its expected sign
    task automatic load_input(input real vd, input logic use_cal, input logic cal_value);
        set_input(vd);
        cal_en = use_cal;
        cal_sign = cal_value;
        held = vd;
        this_d1 = use_cal ? cal_value : (vd > 0.0);
    endtask

    // Convert one input, from period 0 to period 7
    // The input settles in period 1 and is disturbed just after track, which neither the held
    // value nor the decision may see.
    task automatic convert(input real vd, input logic use_cal, input logic cal_value);
        run_period;
        begin_period;
        load_input(vd, use_cal, cal_value);
        end_period;
        run_period;
        begin_period;
        set_input(0.1 - 0.5 * vd);
        end_period;
        repeat (4) run_period;

        if (use_cal)
            calibrated[cal_value] = calibrated[cal_value] + 1;
        else if (vd > 0.0)
            positive = positive + 1;
        else
            negative = negative + 1;
    endtask

    // Hold rst_n low, with the clock running or stopped, and release it between edges
    task automatic reset(input logic clock_stopped);
        rst_n = 1'b0;
        period = -1;
        this_d1 = 1'b0;
        last_d1 = 1'b0;
        #(QUARTER) check_outputs;
        if (clock_stopped) begin
            repeat (2 * RESET_CYCLES) #(2 * QUARTER) check_outputs;
            if (clk) begin
                clk = 1'b0;
                #(QUARTER) check_outputs;
            end
        end else begin
            if (clk) begin
                #(QUARTER) clk = 1'b0;
                #(QUARTER) check_outputs;
            end
            repeat (RESET_CYCLES) begin
                #(QUARTER) clk = 1'b1;
                #(QUARTER) check_outputs;
                #(QUARTER) clk = 1'b0;
                #(QUARTER) check_outputs;
            end
        end
        #(QUARTER) rst_n = 1'b1;
        #(QUARTER) check_outputs;
        #(QUARTER);
    endtask

    // Draw an input of either sign, at least 1 mV from zero
    function automatic real draw_input;
        integer code;
        code = $random(seed) % 800000;
        draw_input = (code >= 0) ? (code + 1000) / 1.0e6 : (code - 1000) / 1.0e6;
    endfunction

    initial begin
        real    vd;
        logic   use_cal, cal_value;
        integer step;

        // Power up in reset with the clock running
        #(QUARTER) reset(1'b0);

        // Convert random inputs of both signs, every third under cal_en
        // The edge cases come first: the smallest and largest inputs, and cal_sign against the input's sign.
        for (step = 0; step < CONVERSIONS; step = step + 1) begin
            case (step)
                0: vd = 1.0e-6;
                1: vd = -1.0e-6;
                2: vd = 0.8;
                3: vd = -0.8;
                default: vd = draw_input();
            endcase
            use_cal = (step % 3 == 2);
            cal_value = (step % 6 == 2) ? (vd <= 0.0) : (vd > 0.0);
            convert(vd, use_cal, cal_value);
            if ((step + 1) % 24 == 0)
                $display("logic: %0d conversions, %0d failures", step + 1, failures);
        end

        // Assert reset in each half of each period, with the clock running and then stopped
        // One conversion follows every reset and must start from period 0 with sign cleared.
        for (step = 0; step < 32; step = step + 1) begin
            begin_period;
            load_input(draw_input(), 1'b0, 1'b0);
            while (period != (step / 2) % 8) begin
                end_period;
                begin_period;
            end
            if (step % 2 == 1) begin
                #(QUARTER) clk = 1'b0;
                second_half = 1'b1;
                #(QUARTER) check_outputs;
            end
            #(QUARTER / 2.0) reset(step >= 16);
            convert(draw_input(), 1'b0, 1'b0);
        end
        $display("logic: 32 resets, one in each half of each period, clock running then stopped");

        $display("logic: %0d conversions with the input positive, %0d negative, %0d under cal_en with cal_sign 0, %0d with cal_sign 1",
                 positive, negative, calibrated[0], calibrated[1]);
        $display("logic: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
