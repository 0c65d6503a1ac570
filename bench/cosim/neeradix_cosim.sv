// neeradix logic for d_cosim
//
// d_cosim lists the nodes of each vector from the most significant bit
// down, so the first node of the input list drives inputs[5] and the last
// node of the output list is outputs[0]. An instance line reads
//
//   a_logic [clk rst_n pd cal_avg1 cal_avg0 decision]
//   + [a_top_vcm a_top_sum a_input a_cs_out a_cf_out a_dac_pos a_dac_neg
//   +  b_top_vcm b_top_sum b_input b_cs_out b_cf_out b_dac_pos b_dac_neg
//   +  ota_reset select_vin select_vcm pd_analog cmfb_reset
//   +  code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
//   +  valid calibrated] logic
//
// =========  ===============================================
// Bits       Signal
// =========  ===============================================
// in 5       clk
// in 4       rst_n
// in 3       pd
// in 2:1     cal_avg[1:0]
// in 0       decision
// out 30:14  control[0] (a_top_vcm) to control[16] (select_vcm)
// out 13     pd_analog
// out 12     cmfb_reset
// out 11:2   code[9:0]
// out 1      valid
// out 0      calibrated
// =========  ===============================================

`timescale 1ns/1ps

module neeradix_cosim (
    input  [5:0]  inputs,
    output [30:0] outputs
);

    wire [16:0] control;
    wire        pd_analog;
    wire        cmfb_reset;
    wire [9:0]  code;
    wire        valid;
    wire        calibrated;

    neeradix_logic logic_top (
        .clk        (inputs[5]),
        .rst_n      (inputs[4]),
        .pd         (inputs[3]),
        .cal_avg    (inputs[2:1]),
        .decision   (inputs[0]),
        .control    (control),
        .pd_analog  (pd_analog),
        .cmfb_reset (cmfb_reset),
        .code       (code),
        .valid      (valid),
        .calibrated (calibrated)
    );

    // Reverse the controls so that the node list follows the control table
    genvar i;
    for (i = 0; i < 17; i = i + 1) begin : reverse
        assign outputs[30 - i] = control[i];
    end

    assign outputs[13:0] = {pd_analog, cmfb_reset, code, valid, calibrated};

    // Report the calibrated weights in 1/256 LSB
    always @(posedge calibrated) begin
        for (int k = 1; k <= 14; k++)
            $display("calibrated weight %0d %0d", k, logic_top.weights.weight[k]);
        $display("calibrated offset %0d", logic_top.offset);
    end

endmodule
