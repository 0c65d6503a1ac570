// Behavioural residue stage for the logic testbench

`timescale 1ns/1ps

module stage_model (
    input  logic        clk,
    input  logic [16:0] control,
    input  logic        pd_analog,
    input  logic        cmfb_reset,
    output logic        decision
);

    localparam real VR    = 0.62;
    localparam real SWING = 0.66;

    // Stage parameters, set by the testbench
    real vin               = 0.0;
    real gain_a            = 27.0 / 14.0;
    real gain_b            = 27.0 / 14.0;
    real step_a            = 13.0 / 14.0;
    real step_b            = 13.0 / 14.0;
    real ota_offset        = 0.0;
    real comparator_offset = 0.0;

    // Cycle state
    real         bank_a = 0.0;
    real         bank_b = 0.0;
    real         out    = 0.0;
    logic [16:0] setting;
    logic        disturbed = 1'b1;
    logic [31:0] noise = 32'h2545f491;
    logic        checking = 1'b0;
    integer      illegal = 0;
    integer      cycles  = 0;

    // Per-bank setting names, as recorded for the sequence checks
    localparam int NONE = 0, SAMPLE_INPUT = 1, SAMPLE_OUTPUT = 2, HOLD = 3,
                   AMPLIFY_POS = 4, AMPLIFY_NEG = 5, BAD = 6;

    function automatic int classify(input logic [6:0] bank);
        case (bank)
            7'b0000000: classify = NONE;
            7'b0000101: classify = SAMPLE_INPUT;
            7'b0011001: classify = SAMPLE_OUTPUT;
            7'b0011010: classify = HOLD;
            7'b0110010: classify = AMPLIFY_POS;
            7'b1010010: classify = AMPLIFY_NEG;
            default:    classify = BAD;
        endcase
    endfunction

    int          state_a, state_b;

    function automatic real garbage();
        noise = noise ^ (noise << 13);
        noise = noise ^ (noise >> 17);
        noise = noise ^ (noise << 5);
        garbage = (real'(noise % 2001) - 1000.0) * 1.0e-3 * SWING;
    endfunction

    function automatic real clip(input real value);
        if (value > SWING)       clip = SWING;
        else if (value < -SWING) clip = -SWING;
        else                     clip = value;
    endfunction

    // Check one configuration against the switch rules
    task automatic check(input logic [16:0] word);
        logic ota_reset, select_vin, select_vcm, feedback_a, feedback_b, bus;
        if (!checking) return;
        ota_reset  = word[14];
        select_vin = word[15];
        select_vcm = word[16];
        feedback_a = word[1];
        feedback_b = word[8];
        bus        = word[2] | word[9];
        if (state_a == BAD || state_b == BAD) begin
            illegal = illegal + 1;
            $display("stage: illegal bank setting %017b at %0t", word, $time);
        end else if (select_vin && select_vcm) begin
            illegal = illegal + 1;
            $display("stage: input bus shorts vin to vcm at %0t", $time);
        end else if (bus && !(select_vin || select_vcm)) begin
            illegal = illegal + 1;
            $display("stage: input bus floats at %0t", $time);
        end else if (ota_reset && (feedback_a || feedback_b)) begin
            illegal = illegal + 1;
            $display("stage: feedback bank while the OTA is reset at %0t", $time);
        end else if (!ota_reset && (feedback_a == feedback_b)) begin
            illegal = illegal + 1;
            $display("stage: %s at %0t", feedback_a ? "two feedback banks" : "OTA open loop", $time);
        end
    endtask

    // End one cycle and start the next
    always @(posedge clk) begin
        cycles = cycles + 1;

        // Close the sampling banks
        if (disturbed) begin
            bank_a = garbage();
            bank_b = garbage();
        end else begin
            if (state_a == SAMPLE_INPUT)  bank_a = setting[15] ? vin : 0.0;
            if (state_a == SAMPLE_OUTPUT) bank_a = out;
            if (state_b == SAMPLE_INPUT)  bank_b = setting[15] ? vin : 0.0;
            if (state_b == SAMPLE_OUTPUT) bank_b = out;
        end

        // Take the new configuration once the logic has switched
        #1;
        setting   = control;
        state_a   = classify(setting[6:0]);
        state_b   = classify(setting[13:7]);
        disturbed = pd_analog | cmfb_reset;
        check(setting);

        // Settle the residue
        if (disturbed)                     out = garbage();
        else if (setting[14])              out = 0.0;
        else if (state_a == HOLD)          out = bank_a + ota_offset;
        else if (state_b == HOLD)          out = bank_b + ota_offset;
        else if (state_a == AMPLIFY_POS)   out = gain_a * (bank_a + ota_offset) - step_a * VR;
        else if (state_a == AMPLIFY_NEG)   out = gain_a * (bank_a + ota_offset) + step_a * VR;
        else if (state_b == AMPLIFY_POS)   out = gain_b * (bank_b + ota_offset) - step_b * VR;
        else if (state_b == AMPLIFY_NEG)   out = gain_b * (bank_b + ota_offset) + step_b * VR;
        else                               out = garbage();
        out = clip(out);
    end

    // Strobe the comparator
    always @(negedge clk) begin
        if (pd_analog | cmfb_reset) decision <= garbage() > 0.0;
        else                        decision <= out > comparator_offset;
    end

    // A power-down between edges loses the stored charge
    always @(posedge pd_analog) disturbed = 1'b1;

    initial decision = 1'b0;

endmodule
