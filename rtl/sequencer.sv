// Sample-and-hold sequencer

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic sign_in,
    input  logic cal_en,
    input  logic cal_sign,
    output logic idle,
    output logic track,
    output logic refresh,
    output logic decide,
    output logic pos,
    output logic neg,
    output logic stack,
    output logic ready,
    output logic sign
);

    // Johnson count of the eight periods, one bit moving at each edge
    //   period  0    1    2    3    4    5    6    7
    //   step    0000 0001 0011 0111 1111 1110 1100 1000
    logic [3:0] step;
    logic       pos_armed;
    logic       neg_armed;
    logic       decision;
    logic       period_one_seen;

    assign decision = cal_en ? cal_sign : sign_in;

    // Leave reset on the first clock edge after rst_n rises
    // Every register below is also cleared without a clock, and held through that edge
    // (step and sign by idle, the armed flags by step[3]), so only this flop sees rst_n
    // released near an edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            idle <= 1'b1;
        else
            idle <= 1'b0;
    end

    // Count periods, held in period 0 while idle
    // The edge that clears idle starts period 0, and step moves from the next one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step <= 4'b0000;
        else if (idle)
            step <= 4'b0000;
        else
            step <= {step[2:0], ~step[3]};
    end

    // Decode the steps
    // One bit of step moves at each edge, so no output glitches. Only track needs idle,
    // because every other step decodes to low in the reset state.
    assign track  = ~(step[2] | step[3] | idle);
    assign decide = step[2] & ~step[3];
    assign stack  = step[3] & ~step[0];
    assign ready  = step[3] & ~step[1];

    // Sample the decision at the edge that ends decide
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sign <= 1'b0;
        else if (idle)
            sign <= 1'b0;
        else if (decide)
            sign <= decision;
    end

    // Arm the shift direction half a period later
    // Cleared in periods 0 to 3 and held after period 4, so pos and neg fall only with step[3].
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pos_armed <= 1'b0;
            neg_armed <= 1'b0;
        end else if (!step[3]) begin
            pos_armed <= 1'b0;
            neg_armed <= 1'b0;
        end else if (!stack) begin
            pos_armed <= sign;
            neg_armed <= !sign;
        end
    end

    // Gate with step[3] so only one AND input moves at each edge
    assign pos = step[3] & pos_armed;
    assign neg = step[3] & neg_armed;

    // Mark the second half of period 1
    // R1 and R2 open in it so that their boosters recharge, and close again in period 2 on nodes that have
    // settled, so that no voltage left by the last conversion sets their boosted gates. A falling-edge flop
    // gives the half period; one input of the AND moves at each edge, so refresh does not glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            period_one_seen <= 1'b0;
        else
            period_one_seen <= step[0] & ~step[1];
    end

    assign refresh = period_one_seen & step[0] & ~step[1];

endmodule
