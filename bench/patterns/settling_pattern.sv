// Settling testbench control pattern
`timescale 1ns / 1ps

module settling_pattern (
    input  logic [5:0]  inputs,
    output logic [30:0] outputs
);

    // Input and output bits as in neeradix_cosim
    logic clk, rst_n;
    assign clk   = inputs[5];
    assign rst_n = inputs[4];

    // Control bits
    localparam logic [18:0] A_TOP_VCM  = 19'd1 << 0;
    localparam logic [18:0] A_TOP_SUM  = 19'd1 << 1;
    localparam logic [18:0] A_INPUT    = 19'd1 << 2;
    localparam logic [18:0] A_CS_OUT   = 19'd1 << 3;
    localparam logic [18:0] A_CF_OUT   = 19'd1 << 4;
    localparam logic [18:0] A_DAC_POS  = 19'd1 << 5;
    localparam logic [18:0] B_TOP_VCM  = 19'd1 << 7;
    localparam logic [18:0] B_TOP_SUM  = 19'd1 << 8;
    localparam logic [18:0] B_CS_OUT   = 19'd1 << 10;
    localparam logic [18:0] B_CF_OUT   = 19'd1 << 11;
    localparam logic [18:0] B_DAC_POS  = 19'd1 << 12;
    localparam logic [18:0] B_DAC_NEG  = 19'd1 << 13;
    localparam logic [18:0] OTA_RESET  = 19'd1 << 14;
    localparam logic [18:0] SELECT_VIN = 19'd1 << 15;
    localparam logic [18:0] CMFB_RESET = 19'd1 << 18;

    // Configurations
    localparam logic [18:0] A_SAMPLE_INPUT  = A_TOP_VCM | A_INPUT | SELECT_VIN;
    localparam logic [18:0] A_SAMPLE_OUTPUT = A_TOP_VCM | A_CS_OUT | A_CF_OUT;
    localparam logic [18:0] B_SAMPLE_OUTPUT = B_TOP_VCM | B_CS_OUT | B_CF_OUT;
    localparam logic [18:0] A_HOLD          = A_TOP_SUM | A_CS_OUT | A_CF_OUT;
    localparam logic [18:0] A_AMPLIFY_POS   = A_TOP_SUM | A_CF_OUT | A_DAC_POS;
    localparam logic [18:0] B_AMPLIFY_POS   = B_TOP_SUM | B_CF_OUT | B_DAC_POS;
    localparam logic [18:0] B_AMPLIFY_NEG   = B_TOP_SUM | B_CF_OUT | B_DAC_NEG;
    localparam logic [18:0] IDLE            = OTA_RESET | A_SAMPLE_OUTPUT | B_SAMPLE_OUTPUT;

    // Cycle sequence
    // Cycle 0 resets the CMFB. Cycles 1 to 4 convert +0.01 V: the first
    // amplify steps the output to -0.557 V. Cycles 5 to 8 convert 0.2988 V:
    // r(1) is near zero and D(2) = D(1), so in cycle 8 the load bank's Cs
    // swings from vrefp. Cycles 9 and 10 sample and hold -0.2988 V, so that
    // the hold gain is a slope over both polarities and offset drops out.
    function automatic logic [18:0] configuration(input int cycle);
        case (cycle)
            0:       return IDLE | CMFB_RESET;
            1, 5, 9:  return A_SAMPLE_INPUT | B_SAMPLE_OUTPUT | OTA_RESET;
            2, 6, 10: return A_HOLD | B_SAMPLE_OUTPUT;
            3, 7:     return A_AMPLIFY_POS | B_SAMPLE_OUTPUT;
            4:        return B_AMPLIFY_NEG | A_SAMPLE_OUTPUT;
            8:        return B_AMPLIFY_POS | A_SAMPLE_OUTPUT;
            default:  return IDLE;
        endcase
    endfunction

    int cycle;
    logic [18:0] controls;

    initial begin
        cycle = 0;
        controls = IDLE | CMFB_RESET;
    end

    // Step at each rising edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 0;
            controls <= IDLE | CMFB_RESET;
        end else begin
            controls <= configuration(cycle);
            cycle <= cycle + 1;
        end
    end

    // Control bit 0 leads the node list, so it is the top bit
    always_comb begin
        outputs = '0;
        for (int bit_index = 0; bit_index < 19; bit_index++)
            outputs[30 - bit_index] = controls[bit_index];
    end

endmodule
