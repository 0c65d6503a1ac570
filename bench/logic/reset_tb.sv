// Reset testbench

`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 1000.0 / 6.0;
    localparam real VCM    = 0.9;
    localparam int  EDGES  = 3600;

    logic clk = 1'b0;
    real  vinp = VCM + 0.1;
    real  vinn = VCM - 0.1;

    // Model powered on with pd low, and one held in power-down from time zero
    logic      pd_low  = 1'b0;
    logic      pd_high = 1'b1;
    wire [9:0] code_low, code_high;
    wire       valid_low, valid_high;

    neeradix_adc low (.clk, .pd(pd_low), .vinp, .vinn, .code(code_low), .valid(valid_low));

    neeradix_adc high (.clk, .pd(pd_high), .vinp, .vinn, .code(code_high), .valid(valid_high));

    // Bare logic with its own rst_n, which starts high so that its flops start unknown
    logic        rst_n    = 1'b1;
    logic        decision = 1'b0;
    logic [31:0] scramble = 32'h1234567;
    wire  [16:0] control;
    wire         pd_analog, cmfb_reset, valid, calibrated;
    wire  [9:0]  code;

    neeradix_logic bare (
        .clk,
        .rst_n,
        .pd         (1'b0),
        .cal_avg    (2'd0),
        .decision,
        .control,
        .pd_analog,
        .cmfb_reset,
        .code,
        .valid,
        .calibrated
    );

    // Run the 6 MHz clock
    initial forever #(PERIOD / 2.0) clk = ~clk;

    integer edges = 0;
    always @(posedge clk) edges = edges + 1;

    // Drive the bare logic with scrambled decisions
    always @(negedge clk) begin
        scramble = scramble ^ (scramble << 13);
        scramble = scramble ^ (scramble >> 17);
        scramble = scramble ^ (scramble << 5);
        decision <= scramble[7];
    end

    // Count the unknown outputs of one instance
    integer unknown = 0;
    bit     bare_reset = 1'b0;
    bit     bare_unknown_before = 1'b0;

    task automatic check(input string name, input logic [16:0] controls, input logic analog, input logic cmfb,
                         input logic [9:0] value, input logic strobe, input logic done);
        string which;
        which = "";
        if ($isunknown(controls)) which = {which, " control"};
        if ($isunknown(analog))   which = {which, " pd_analog"};
        if ($isunknown(cmfb))     which = {which, " cmfb_reset"};
        if ($isunknown(value))    which = {which, " code"};
        if ($isunknown(strobe))   which = {which, " valid"};
        if ($isunknown(done))     which = {which, " calibrated"};
        if (which != "") begin
            unknown = unknown + 1;
            if (unknown <= 10) $display("unknown output at %0t ns, %s:%s", $time, name, which);
        end
    endtask

    // Check every instance after each clock edge
    always @(clk) begin
        #2;
        check("model with pd low", low.control, low.pd_analog, low.cmfb_reset, code_low, valid_low, low.calibrated);
        check("model with pd high", high.control, high.pd_analog, high.cmfb_reset, code_high, valid_high,
              high.calibrated);
        if (bare_reset)
            check("logic", control, pd_analog, cmfb_reset, code, valid, calibrated);
        else if ($isunknown({control, pd_analog, cmfb_reset, code, valid, calibrated}))
            bare_unknown_before = 1'b1;
    end

    integer failures = 0;
    integer valids_low = 0, valids_high = 0;

    always @(posedge clk) begin
        #3;
        if (valid_low === 1'b1)  valids_low++;
        if (valid_high === 1'b1) valids_high++;
    end

    initial begin
        $display("reset testbench: models at power-on with pd low and pd high, bare logic with rst_n");

        // Pulse the bare logic's reset between edges
        repeat (3) @(posedge clk);
        #30 rst_n = 1'b0;
        bare_reset = 1'b1;
        repeat (2) @(posedge clk);
        #40 rst_n = 1'b1;

        // Release the model held in power-down, and power the other down once
        repeat (25) @(posedge clk);
        #50 pd_high = 1'b0;
        repeat (400) @(posedge clk);
        #70 pd_low = 1'b1;
        repeat (30) @(posedge clk);
        #20 pd_low = 1'b0;

        while (edges < EDGES) @(posedge clk);

        // The check must see the bare logic's flops as unknown before reset
        $display("bare logic outputs before reset: %s", bare_unknown_before ? "unknown" : "known");
        if (!bare_unknown_before) failures++;
        $display("valids: %0d with pd low, %0d with pd high at power-on", valids_low, valids_high);
        if (valids_low == 0 || valids_high == 0) failures++;
        $display("unknown_outputs = %0d", unknown);
        $display("failures = %0d", failures);
        $display("reset testbench done");
        $finish;
    end

endmodule
