// kavos real-number model

`timescale 1ns / 1ps

// Stage and comparator
// The residue follows
//   r = G vd - D1 S + offset + a3 vd^3 + m1 D1' + m2 D1 D1' + (k + k1 D1' + k0 D1 + k2 vd^2) dvd/dt + n,
// where vd is the input held at the end of track, dvd/dt its slope there in V/ns, D1 the sign
// register, D1' the previous conversion's D1 (0 after reset), and n the sampled noise drawn once a
// conversion, to one part in 1e6 of its rms. The D1' and slope terms are the sampling instant's
// memory and signal dependence, as benches/aperture.sp measures them. The comparator's decision
// flips where vd crosses its offset, as benches/offset.sp measures it.
module kavos_model #(
    parameter real    GAIN = 1.87,               // G, V/V
    parameter real    SHIFT = 0.633,             // S, V
    parameter real    OFFSET = 0.0,              // residue offset, V
    parameter real    CUBIC = 0.0,               // a3, V/V^3
    parameter real    COMPARATOR_OFFSET = 0.0,   // input where the decision flips, V
    parameter real    PREVIOUS = 0.0,            // m1, V
    parameter real    PAIR = 0.0,                // m2, V
    parameter real    APERTURE = 0.0,            // k, V per V/ns
    parameter real    APERTURE_PREVIOUS = 0.0,   // k1, V per V/ns
    parameter real    APERTURE_PRESENT = 0.0,    // k0, V per V/ns
    parameter real    APERTURE_SQUARE = 0.0,     // k2, V per V^2 V/ns
    parameter real    NOISE = 0.0,               // rms of the residue, V
    parameter real    VCM = 0.9,
    parameter integer SEED = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic cal_en,
    input  logic cal_sign,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn,
    output logic sign,
    output logic ready
);

    localparam real SLOPE_WINDOW = 0.5;   // ns

    logic idle, track, refresh, decide, pos, neg, stack;
    logic decision;
    real  held, slope, residue;
    real  present, previous = 0.0;
    real  delayed_input = 0.0, delayed_time = 0.0;
    integer seed = SEED;

    sequencer u_sequencer (
        .clk(clk), .rst_n(rst_n), .sign_in(decision), .cal_en(cal_en), .cal_sign(cal_sign),
        .idle(idle), .track(track), .refresh(refresh), .decide(decide), .pos(pos), .neg(neg),
        .stack(stack), .ready(ready), .sign(sign)
    );

    // Delay a copy of the input for its slope
    // The copy keeps the time of its value, so the slope is right wherever the input's steps fall.
    always @(inp, inn) begin
        delayed_input <= #(SLOPE_WINDOW) inp - inn;
        delayed_time <= #(SLOPE_WINDOW) $realtime;
    end

    // Hold the input and its slope when track ends, and decide its sign
    // Decide rises on the same edge, so the decision is taken here to avoid a race with it.
    always @(negedge track) begin
        held = inp - inn;
        slope = $realtime > delayed_time ? (held - delayed_input) / ($realtime - delayed_time) : 0.0;
        decision = held > COMPARATOR_OFFSET;
    end

    // Forget the previous decision in reset
    always @(negedge rst_n)
        previous = 0.0;

    // Stack and shift by the registered sign
    always @(posedge stack) begin
        present = sign ? 1.0 : -1.0;
        residue = GAIN * held - present * SHIFT + OFFSET + CUBIC * held * held * held
                  + PREVIOUS * previous + PAIR * present * previous
                  + (APERTURE + APERTURE_PREVIOUS * previous + APERTURE_PRESENT * present
                     + APERTURE_SQUARE * held * held) * slope
                  + NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
        previous = present;
    end

    // Follow the input in track, through S1 at unity gain
    always @* begin
        if (track)
            residue = inp - inn;
        outp = VCM + residue / 2.0;
        outn = VCM - residue / 2.0;
    end

endmodule
