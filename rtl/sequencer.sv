// Sample-and-hold sequencer

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic sign_in,
    input  logic cal_en,
    input  logic cal_sign,
    output logic idle,
    output logic track,
    output logic decide,
    output logic pos,
    output logic neg,
    output logic stack,
    output logic ready,
    output logic sign
);

    logic [2:0] period;
    logic [2:0] next_period;
    logic       late;
    logic       pos_armed;
    logic       neg_armed;
    logic       decision;

    assign next_period = period + 3'd1;
    assign decision    = cal_en ? cal_sign : sign_in;

    // Leave reset on the first clock edge after rst_n rises
    // Every register below is also cleared without a clock, and held by idle
    // through that edge, so only this flop sees rst_n released near an edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            idle <= 1'b1;
        else
            idle <= 1'b0;
    end

    // Count periods and register every step output
    // The counter rests at 7 in reset, so the edge after idle falls starts period 0.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period <= 3'd7;
            track  <= 1'b0;
            decide <= 1'b0;
            late   <= 1'b0;
            stack  <= 1'b0;
            ready  <= 1'b0;
        end else if (idle) begin
            period <= 3'd7;
            track  <= 1'b0;
            decide <= 1'b0;
            late   <= 1'b0;
            stack  <= 1'b0;
            ready  <= 1'b0;
        end else begin
            period <= next_period;
            track  <= next_period <= 3'd2;
            decide <= next_period == 3'd3;
            late   <= next_period[2];
            stack  <= next_period >= 3'd5;
            ready  <= next_period >= 3'd6;
        end
    end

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
    // Cleared in periods 0 to 3 and held after period 4, so pos and neg fall only with late.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pos_armed <= 1'b0;
            neg_armed <= 1'b0;
        end else if (!late) begin
            pos_armed <= 1'b0;
            neg_armed <= 1'b0;
        end else if (!stack) begin
            pos_armed <= sign;
            neg_armed <= !sign;
        end
    end

    // Gate with late so only one AND input moves at each edge
    assign pos = late & pos_armed;
    assign neg = late & neg_armed;

endmodule
