// Power-down and wake-up

module power_control (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic pd_analog,
    output logic cmfb_reset,
    output logic standby
);

    // Stages 0 and 1 synchronise the release of pd, stages 2 and 3 add
    // the two CMFB reset cycles. Every stage is set asynchronously, so a
    // pd pulse is caught even when clk stops in the same cycle.
    logic [3:0] chain;
    logic       set_n;
    logic       pd_sync;

    assign set_n = rst_n & ~pd;

    always_ff @(posedge clk or negedge set_n) begin
        if (!set_n) chain <= 4'b1111;
        else        chain <= {chain[2:0], 1'b0};
    end

    assign pd_sync    = chain[1];
    assign pd_analog  = pd | pd_sync;
    assign cmfb_reset = pd | chain[3];
    assign standby    = chain[2];

endmodule
