// Code reconstruction

module reconstruction #(
    parameter int WEIGHT_WIDTH = 19,
    parameter int SUM_WIDTH    = 21
) (
    input  logic                           clk,
    input  logic                           rst_n,
    input  logic                           decision,
    input  logic                           standby,
    input  logic                           clear,
    input  logic                           accumulate,
    input  logic                           normal,
    input  logic                           normal_end,
    input  logic signed [WEIGHT_WIDTH-1:0] weight,
    input  logic signed [WEIGHT_WIDTH-1:0] offset,
    output logic signed [SUM_WIDTH-1:0]    partial,
    output logic [9:0]                     code,
    output logic                           valid
);

    // Mid-scale plus half an LSB, so that the final shift rounds
    localparam logic signed [SUM_WIDTH-1:0] ORIGIN = (512 << 8) + 128;

    logic signed [SUM_WIDTH-1:0]   term;
    logic signed [SUM_WIDTH-1:0]   sum;
    logic signed [SUM_WIDTH-9:0]   level;

    assign term  = decision ? SUM_WIDTH'(weight) : -SUM_WIDTH'(weight);
    assign sum   = partial + term;
    assign level = sum[SUM_WIDTH-1:8];

    // Accumulate the decisions
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)          partial <= '0;
        else if (clear)      partial <= normal ? ORIGIN - SUM_WIDTH'(offset) : '0;
        else if (accumulate) partial <= sum;
    end

    // Register the code with the last decision. The code loads at every
    // final edge, so valid is the only flop that samples standby there.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 10'd512;
            valid <= 1'b0;
        end else begin
            valid <= normal_end && !standby;
            if (normal_end) begin
                if (level < 0)         code <= 10'd0;
                else if (level > 1023) code <= 10'd1023;
                else                   code <= level[9:0];
            end
        end
    end

endmodule
