// neeradix real-number model
//
// The input-referred noise is an estimate from .noise, because the devices
// of a transient run are silent. It enters as one seeded Gaussian draw per
// sampling of the input, so a run repeats exactly for a given seed.

`timescale 1ns/1ps

module neeradix_adc #(
    parameter int CAL_AVG = 2
) (
    input  logic       clk,
    input  logic       pd,
    input  var real    vinp,
    input  var real    vinn,
    output logic [9:0] code,
    output logic       valid
);

    localparam real SWING = 0.66;

    // The clock generator latches the controls at the end of the gap
    localparam real GAP = 7.3;

    // Stage parameters
    real    ota_gain;
    real    sampling_gain;
    real    switch_a3;
    real    noise_rms;
    real    input_offset;
    real    radix_a;
    real    radix_b;
    real    dac_a;
    real    dac_b;
    real    threshold_a;
    real    threshold_b;
    real    settling_error;
    real    comparator_offset;
    integer seed;
    integer noise_state;

    // Read one real plusarg, or keep its default
    function automatic real real_argument(input string name, input real fallback);
        string text, rest;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "neeradix_adc: +%s=%s is not a number", name, text);
        return value;
    endfunction

    // Read one integer plusarg, or keep its default
    function automatic integer integer_argument(input string name, input integer fallback);
        string  text, rest;
        integer value;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        if ($sscanf(text, "%d%s", value, rest) != 1)
            $fatal(1, "neeradix_adc: +%s=%s is not an integer", name, text);
        return value;
    endfunction

    // Read the stage parameters
    // Each default is a typical figure of the transistor stage:
    //   ota_gain 2818 (69 dB), the OTA gain at the swing ends in the
    //     README's results, whose worst reading is 69.2 dB
    //   radix_a, radix_b 1.9283, the calibrated closed-loop radix of 1.927
    //     in the README's gain slope section, solved for the open-loop
    //     ratio at 69 dB
    //   dac_a, dac_b 0.5756 V, (radix - 1) Vr with Vr = 0.62 V
    //   sampling_gain 0.9995, the hold gain of 0.99916 in the README's
    //     results times (1 + 1/ota_gain)
    //   settling_error 2e-5, an exponential tail that reaches 0.1% at 50 ns
    //     (the settling row's reading) and is strobed 78 ns after its step
    //   noise_rms 250 uV, the input-referred noise budget
    //   switch_a3 0, an ideal switch; the parameter runs give the measured term
    //   input_offset, threshold_a, threshold_b and comparator_offset 0, as
    //     no mismatch is drawn at the typical corner
    initial begin
        ota_gain          = real_argument("ota_gain", 2818.0);
        sampling_gain     = real_argument("sampling_gain", 0.9995);
        switch_a3         = real_argument("switch_a3", 0.0);
        noise_rms         = real_argument("noise_rms", 250e-6);
        input_offset      = real_argument("input_offset", 0.0);
        radix_a           = real_argument("radix_a", 1.9283);
        radix_b           = real_argument("radix_b", 1.9283);
        dac_a             = real_argument("dac_a", 0.5756);
        dac_b             = real_argument("dac_b", 0.5756);
        threshold_a       = real_argument("threshold_a", 0.0);
        threshold_b       = real_argument("threshold_b", 0.0);
        settling_error    = real_argument("settling_error", 2e-5);
        comparator_offset = real_argument("comparator_offset", 0.0);
        seed              = integer_argument("seed", 1);
        noise_state       = seed;
        if (ota_gain <= 0.0 || noise_rms < 0.0)
            $fatal(1, "neeradix_adc: ota_gain must be positive and noise_rms not negative");
        $display("neeradix_adc: ota_gain %g sampling_gain %g switch_a3 %g noise_rms %g input_offset %g",
                 ota_gain, sampling_gain, switch_a3, noise_rms, input_offset);
        $display("neeradix_adc: radix_a %g radix_b %g dac_a %g dac_b %g threshold_a %g threshold_b %g",
                 radix_a, radix_b, dac_a, dac_b, threshold_a, threshold_b);
        $display("neeradix_adc: settling_error %g comparator_offset %g seed %0d cal_avg %0d",
                 settling_error, comparator_offset, seed, CAL_AVG);
    end

    // Apply the power-on reset
    // The reset falls 1 ps after time zero, so that every flop sees its
    // edge after the processes have started.
    logic power_on_n;

    initial begin
        #0.001 power_on_n = 1'b0;
        #1     power_on_n = 1'b1;
    end

    // Project logic
    logic        decision;
    logic [16:0] control;
    logic        pd_analog;
    logic        cmfb_reset;
    logic        calibrated;

    neeradix_logic digital (
        .clk,
        .rst_n      (power_on_n),
        .pd,
        .cal_avg    (2'(CAL_AVG)),
        .decision,
        .control,
        .pd_analog,
        .cmfb_reset,
        .code,
        .valid,
        .calibrated
    );

    // Bank settings, bits top_vcm top_sum input cs_out cf_out dac_pos dac_neg from bit 0
    typedef enum int {NONE, SAMPLE_INPUT, SAMPLE_OUTPUT, HOLD, AMPLIFY_POS, AMPLIFY_NEG, OTHER} bank_state;

    function automatic bank_state classify(input logic [6:0] bank);
        case (bank)
            7'b0000000: return NONE;
            7'b0000101: return SAMPLE_INPUT;
            7'b0011001: return SAMPLE_OUTPUT;
            7'b0011010: return HOLD;
            7'b0110010: return AMPLIFY_POS;
            7'b1010010: return AMPLIFY_NEG;
            default:    return OTHER;
        endcase
    endfunction

    // Stage state
    real         bank_a   = 0.0;
    real         bank_b   = 0.0;
    real         residue  = 0.0;
    real         strobed  = 0.0;
    logic [16:0] setting  = '0;
    logic        disturbed = 1'b1;
    logic [31:0] scramble = 32'h2545f491;

    // Residues that reached the OTA's swing, and the largest settled residue
    integer clipped = 0;
    real    peak    = 0.0;

    // Draw a level for a lost charge
    function automatic real lost_charge();
        scramble = scramble ^ (scramble << 13);
        scramble = scramble ^ (scramble >> 17);
        scramble = scramble ^ (scramble << 5);
        return (real'(scramble % 2001) - 1000.0) * 1.0e-3 * SWING;
    endfunction

    // Limit a residue to the OTA's swing
    function automatic real clip(input real value);
        if (value > SWING || value < -SWING) clipped = clipped + 1;
        if (value > peak)  peak = value;
        if (-value > peak) peak = -value;
        if (value > SWING)  return SWING;
        if (value < -SWING) return -SWING;
        return value;
    endfunction

    // Sample the input with the switch's third-order term and noise
    function automatic real sample(input real v);
        real noise;
        noise = noise_rms * real'($dist_normal(noise_state, 0, 1000000)) * 1.0e-6;
        return sampling_gain * (v + switch_a3 * v * v * v) + noise;
    endfunction

    // Hold the sampled input with both capacitors in feedback
    function automatic real hold(input real x);
        return clip(x / (1.0 + 1.0 / ota_gain) + input_offset);
    endfunction

    // Amplify the held or sampled residue with decision d
    function automatic real amplify(input real u, input real radix, input real dac,
                                    input real threshold, input logic d);
        real step;
        step = d ? dac : -dac;
        return clip((radix * u - step) / (1.0 + radix / ota_gain) + threshold);
    endfunction

    bank_state state_a, state_b;
    real       previous;

    initial begin
        state_a = NONE;
        state_b = NONE;
    end

    // End one cycle and start the next
    always @(posedge clk) begin

        // Close the sampling banks on the configuration that this edge ends
        if (disturbed) begin
            bank_a = lost_charge();
            bank_b = lost_charge();
        end else begin
            if (state_a == SAMPLE_INPUT)  bank_a = sample(setting[15] ? vinp - vinn : 0.0);
            if (state_a == SAMPLE_OUTPUT) bank_a = residue;
            if (state_b == SAMPLE_INPUT)  bank_b = sample(setting[15] ? vinp - vinn : 0.0);
            if (state_b == SAMPLE_OUTPUT) bank_b = residue;
        end

        // Latch the new configuration inside the gap
        #(GAP);
        setting   = control;
        state_a   = classify(setting[6:0]);
        state_b   = classify(setting[13:7]);
        disturbed = pd_analog | cmfb_reset;

        // Settle the residue
        previous = residue;
        if (disturbed)                   residue = lost_charge();
        else if (setting[14])            residue = 0.0;
        else if (state_a == HOLD)        residue = hold(bank_a);
        else if (state_b == HOLD)        residue = hold(bank_b);
        else if (state_a == AMPLIFY_POS) residue = amplify(bank_a, radix_a, dac_a, threshold_a, 1'b1);
        else if (state_a == AMPLIFY_NEG) residue = amplify(bank_a, radix_a, dac_a, threshold_a, 1'b0);
        else if (state_b == AMPLIFY_POS) residue = amplify(bank_b, radix_b, dac_b, threshold_b, 1'b1);
        else if (state_b == AMPLIFY_NEG) residue = amplify(bank_b, radix_b, dac_b, threshold_b, 1'b0);
        else                             residue = lost_charge();

        // Keep the held value on the bank, which amplifies it next
        if (!disturbed && !setting[14] && state_a == HOLD) bank_a = residue;
        if (!disturbed && !setting[14] && state_b == HOLD) bank_b = residue;
        strobed = residue + settling_error * (previous - residue);
    end

    // Strobe the comparator
    always @(negedge clk) begin
        if (disturbed) decision <= lost_charge() > 0.0;
        else           decision <= strobed > comparator_offset;
    end

    // Lose the stored charge in power-down
    always @(posedge pd_analog) disturbed = 1'b1;

    initial decision = 1'b0;

endmodule
