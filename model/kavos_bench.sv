// kavos model testbench

`timescale 1ns / 1ps

// The stimulus file holds one header line, "sine_start_ns amplitude_v frequency_hz conversions",
// then segments "start_ns vd_v cal_en cal_sign" in time order. The input is vd = the segment's DC
// value plus, from sine_start_ns on, amplitude sin(2 pi f (t - sine_start_ns)), as the stage decks make it.
// Each conversion gives one line of conversions.txt, written as hold ends.
module kavos_bench #(
    parameter real    GAIN = 1.87,
    parameter real    SHIFT = 0.633,
    parameter real    OFFSET = 0.0,
    parameter real    CUBIC = 0.0,
    parameter real    COMPARATOR_OFFSET = 0.0,
    parameter real    PREVIOUS = 0.0,
    parameter real    PAIR = 0.0,
    parameter real    APERTURE = 0.0,
    parameter real    APERTURE_PREVIOUS = 0.0,
    parameter real    APERTURE_PRESENT = 0.0,
    parameter real    APERTURE_SQUARE = 0.0,
    parameter real    NOISE = 0.0,
    parameter real    VCM = 0.9,
    parameter integer SEED = 1
);

    localparam real PERIOD = 6.25;
    localparam real INPUT_STEP = PERIOD / 50.0;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_en = 1'b0;
    logic cal_sign = 1'b0;
    real  inp = VCM;
    real  inn = VCM;
    real  outp, outn;
    logic sign, ready;

    real    sine_start, amplitude, frequency, dc;
    integer conversions, found, pulses, stimulus, record;
    real    sample_time, sample_vd;
    logic   sampled = 1'b0;

    kavos_model #(
        .GAIN(GAIN), .SHIFT(SHIFT), .OFFSET(OFFSET), .CUBIC(CUBIC),
        .COMPARATOR_OFFSET(COMPARATOR_OFFSET), .PREVIOUS(PREVIOUS), .PAIR(PAIR), .APERTURE(APERTURE),
        .APERTURE_PREVIOUS(APERTURE_PREVIOUS), .APERTURE_PRESENT(APERTURE_PRESENT),
        .APERTURE_SQUARE(APERTURE_SQUARE), .NOISE(NOISE), .VCM(VCM), .SEED(SEED)
    ) dut (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .cal_sign(cal_sign),
        .inp(inp), .inn(inn), .outp(outp), .outn(outn), .sign(sign), .ready(ready)
    );

    // Clock and reset as in the stage decks
    initial begin
        #1.05;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #41 rst_n = 1'b1;

    // Read the header, then step the DC level and the calibration inputs at each segment
    // Segments start away from the rising clock edges, where the sequencer samples cal_en.
    initial begin : segments
        real    start, level;
        integer enable, forced;
        dc = 0.0;
        found = 0;
        pulses = 0;
        stimulus = $fopen("stimulus.txt", "r");
        record = $fopen("conversions.txt", "w");
        if (stimulus == 0 || record == 0) begin
            $display("ERROR: cannot open stimulus.txt or conversions.txt");
            $finish;
        end
        if ($fscanf(stimulus, "%f %f %f %d\n", sine_start, amplitude, frequency, conversions) != 4) begin
            $display("ERROR: stimulus.txt has no header line");
            $finish;
        end
        $fdisplay(record, "sample_ns read_ns vd_v residue_v sign ready_pulses");
        while ($fscanf(stimulus, "%f %f %d %d\n", start, level, enable, forced) == 4) begin
            if (start > $realtime)
                #(start - $realtime);
            dc = level;
            cal_en = enable[0];
            cal_sign = forced[0];
        end
    end

    // Step the input every 125 ps, on a grid that holds every clock edge
    // A blocking update on the rising edge lands before track falls, which follows the edge through
    // the sequencer's nonblocking registers, so the model holds the input of that instant. The fine
    // grid gives the model the input's slope at the sample.
    initial begin
        #1.05;
        forever begin
            inp = VCM + input_half($realtime);
            inn = VCM - input_half($realtime);
            #(INPUT_STEP);
        end
    end

    function automatic real input_half(real now);
        input_half = dc / 2.0;
        if (now >= sine_start)
            input_half += amplitude / 2.0 * $sin(2.0 * PI * frequency * (now - sine_start) * 1.0e-9);
    endfunction

    // Record the sample where track falls
    always @(negedge dut.track) begin
        if (rst_n) begin
            sample_time = $realtime;
            sample_vd = inp - inn;
            sampled = 1'b1;
            pulses = 0;
        end
    end

    always @(posedge ready)
        pulses += 1;

    // Read the residue as hold ends
    always @(negedge ready) begin
        if (sampled) begin
            $fdisplay(record, "%.6f %.6f %.12e %.12e %0d %0d", sample_time, $realtime, sample_vd, outp - outn, sign, pulses);
            sampled = 1'b0;
            found += 1;
            if (found == conversions) begin
                $fclose(record);
                $finish;
            end
        end
    end

    // Stop a run that loses conversions
    initial begin
        #1;
        wait (conversions > 0);
        #(100.0 + (conversions + 2) * 8 * PERIOD);
        $display("ERROR: %0d of %0d conversions after %0.1f ns", found, conversions, $realtime);
        $fclose(record);
        $finish;
    end

endmodule
