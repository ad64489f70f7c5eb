// kavos real-number model

`timescale 1ns / 1ps

// Stage and comparator
// The residue follows r = G vd - D1 S + offset + a3 vd^3 + n, where vd is the input held
// at the end of track, D1 is the sign register, and n is the sampled noise drawn once a
// conversion, to one part in 1e6 of its rms. The comparator's decision flips where vd crosses its offset,
// as benches/offset.sp measures it.
module kavos_model #(
    parameter real    GAIN = 1.87,               // G, V/V
    parameter real    SHIFT = 0.633,             // S, V
    parameter real    OFFSET = 0.0,              // residue offset, V
    parameter real    CUBIC = 0.0,               // a3, V/V^3
    parameter real    COMPARATOR_OFFSET = 0.0,   // input where the decision flips, V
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

    logic idle, track, decide, pos, neg, stack;
    logic decision;
    real  held, residue;
    integer seed = SEED;

    sequencer u_sequencer (
        .clk(clk), .rst_n(rst_n), .sign_in(decision), .cal_en(cal_en), .cal_sign(cal_sign),
        .idle(idle), .track(track), .decide(decide), .pos(pos), .neg(neg),
        .stack(stack), .ready(ready), .sign(sign)
    );

    // Hold the input when track ends, and decide its sign
    // Decide rises on the same edge, so the decision is taken here to avoid a race with it.
    always @(negedge track) begin
        held = inp - inn;
        decision = held > COMPARATOR_OFFSET;
    end

    // Stack and shift by the registered sign
    always @(posedge stack) begin
        residue = GAIN * held - (sign ? SHIFT : -SHIFT) + OFFSET + CUBIC * held * held * held
                  + NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
    end

    // Follow the input in track, through S1 at unity gain
    always @* begin
        if (track)
            residue = inp - inn;
        outp = VCM + residue / 2.0;
        outn = VCM - residue / 2.0;
    end

endmodule
