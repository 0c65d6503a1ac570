// Model testbench

`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD     = 1000.0 / 6.0;
    localparam real LSB        = 1.2 / 1024.0;
    localparam real VCM        = 0.9;
    localparam int  WAKE_EDGES = 16;

    // At the default count of 4^2 the calibration conversions take 3184
    // cycles, and division, scaling and the first conversion about 50 more
    localparam int  CALIBRATION_LIMIT = 3300;

    // DC tolerance, in LSB. Eleven decisions leave up to 0.39 LSB of the
    // input unresolved and rounding adds 0.5. The sampling gain and the
    // finite OTA gain, which enters in the hold and in the normalisation,
    // make full scale about 0.15% short at 69 dB, 0.8 LSB. Noise adds up to
    // 0.85 LSB at 4 sigma of the default 250 uV.
    localparam real TOLERANCE = 2.5;

    logic clk = 1'b0;
    logic pd  = 1'b0;
    real  vinp = VCM;
    real  vinn = VCM;
    wire [9:0] code;
    wire       valid;

    // Reference instances for the power-down case: one never powered
    // down, one held in power-down from time zero
    logic      pd_late = 1'b1;
    wire [9:0] code_reference, code_late;
    wire       valid_reference, valid_late;

    neeradix_adc u0 (.clk, .pd, .vinp, .vinn, .code, .valid);

    neeradix_adc reference (.clk, .pd(1'b0), .vinp, .vinn, .code(code_reference), .valid(valid_reference));

    neeradix_adc late (.clk, .pd(pd_late), .vinp, .vinn, .code(code_late), .valid(valid_late));

    // Run the 6 MHz clock
    initial forever #(PERIOD / 2.0) clk = ~clk;

    integer edges = 0;
    always @(posedge clk) edges = edges + 1;

    // Record the results
    integer failures = 0;

    task automatic report(input string name, input bit ok);
        $display("%s: %s", ok ? "PASS" : "FAIL", name);
        if (!ok) failures = failures + 1;
    endtask

    // Set the differential input about the common mode
    task automatic set_input(input real v);
        vinp = VCM + v / 2.0;
        vinn = VCM - v / 2.0;
    endtask

    function automatic real ideal(input real v);
        return 512.0 + v / LSB;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Wait for the next valid, up to a number of edges
    task automatic await_valid(input int limit, output bit ok);
        int waited;
        ok = 1'b0;
        for (waited = 0; waited < limit; waited++) begin
            @(posedge clk);
            #3;
            if (valid) begin
                ok = 1'b1;
                return;
            end
        end
    endtask

    // Convert one input, dropping the conversion that may have sampled the last one
    task automatic convert(input real v, output int result, output bit ok);
        #20 set_input(v);
        await_valid(20, ok);
        if (ok) await_valid(20, ok);
        result = ok ? int'(code) : -1;
    endtask

    // Convert a list of inputs against the ideal transfer
    task automatic sweep(input string label, input real tolerance);
        real inputs [0:128];
        real fixed [0:7];
        real error, worst, worst_input, mean;
        int  result, missing;
        bit  ok;
        fixed = '{-0.595, -0.55, -0.30, -0.05, 0.07, 0.31, 0.56, 0.595};
        for (int i = 0; i < 129; i++)
            inputs[i] = i < 8 ? fixed[i] : -0.595 + 1.19 * (i - 8) / 120.0;
        worst = 0.0;
        worst_input = 0.0;
        mean = 0.0;
        missing = 0;
        for (int i = 0; i < 129; i++) begin
            convert(inputs[i], result, ok);
            if (!ok) begin
                missing++;
            end else begin
                error = result - ideal(inputs[i]);
                mean = mean + error / 129.0;
                if (magnitude(error) > worst) begin
                    worst = magnitude(error);
                    worst_input = inputs[i];
                end
            end
        end
        $display("%s: 129 inputs, worst error %.3f LSB at %.4f V, mean error %.3f LSB, %0d without valid",
                 label, worst, worst_input, mean, missing);
        report($sformatf("%s within %.1f LSB of the ideal transfer", label, tolerance),
               missing == 0 && worst <= tolerance);
    endtask

    // Check a power-on without a reset pin, pd low from time zero
    task automatic power_on();
        bit ok, early;
        int first;
        early = 1'b0;
        first = -1;
        while (edges < CALIBRATION_LIMIT + 20) begin
            @(posedge clk);
            #3;
            if (valid && !u0.calibrated) early = 1'b1;
            if (valid) begin
                first = edges;
                break;
            end
        end
        $display("power-on: first valid at edge %0d, calibrated = %b", first, u0.calibrated);
        report("power-on with pd low from time zero calibrates and converts",
               first > 0 && first <= CALIBRATION_LIMIT + 20 && u0.calibrated === 1'b1 && !early);
    endtask

    // Count edges from pd release to the first valid
    task automatic wake(input real v, input int steady, input string label);
        int count, extra;
        bit seen;
        count = -1;
        seen = 1'b0;
        for (int waited = 1; waited <= 40; waited++) begin
            @(posedge clk);
            #3;
            if (valid) begin
                count = waited;
                break;
            end
        end
        $display("%s: first valid at edge %0d after release, code %0d (steady %0d)", label, count,
                 count > 0 ? int'(code) : -1, steady);
        report($sformatf("%s: valid within %0d edges of release, with the steady code", label, WAKE_EDGES),
               count >= 12 && count <= WAKE_EDGES && code == steady);
    endtask

    // Compare the weights and offset of u0 with another instance
    function automatic bit same_weights(input string label, input int which);
        bit same;
        same = u0.calibrated === 1'b1;
        for (int k = 1; k <= 14; k++) begin
            logic signed [18:0] mine, other;
            mine  = u0.digital.weights.weight[k];
            other = which == 0 ? reference.digital.weights.weight[k] : late.digital.weights.weight[k];
            if (mine !== other) begin
                same = 1'b0;
                $display("%s: W(%0d) = %0d, other %0d", label, k, mine, other);
            end
        end
        if (u0.digital.calibration.offset !== (which == 0 ? reference.digital.calibration.offset
                                                           : late.digital.calibration.offset)) begin
            same = 1'b0;
            $display("%s: offsets differ", label);
        end
        return same;
    endfunction

    // Default stage with noise
    task automatic typical_case();
        power_on();
        sweep("typical stage, DC ramp", TOLERANCE);
    endtask

    // Full scale on both sides with the OTA offset at 3 sigma
    task automatic offset_case();
        int  result;
        bit  ok;
        real error;
        power_on();
        $display("offset: input_offset %.1f mV", u0.input_offset * 1e3);
        for (int i = 0; i < 2; i++) begin
            real v;
            v = i == 0 ? -0.598 : 0.598;
            convert(v, result, ok);
            error = result - ideal(v);
            $display("offset: input %.3f V, code %0d, error %.3f LSB", v, result, error);
            report($sformatf("full scale %.3f V with %.1f mV of OTA offset converts within %.1f LSB",
                             v, u0.input_offset * 1e3, TOLERANCE), ok && magnitude(error) <= TOLERANCE);
        end
        sweep("offset stage, DC ramp", TOLERANCE);
        $display("offset: largest residue %.4f V, %0d clipped residues", u0.peak, u0.clipped);
        report("no residue reaches the OTA's swing", u0.clipped == 0);
    endtask

    // Power-down during calibration and conversions, noise off
    task automatic powerdown_case();
        int  steady, result, count, valids;
        int  at [5];
        int  length [5];
        bit  ok, early, same;
        real v;

        // Release the late instance after 20 edges
        repeat (20) @(posedge clk);
        #40 pd_late = 1'b0;

        // Interrupt calibration at several points and lengths
        at     = '{300, 905, 1612, 2480, 3100};
        length = '{5, 40, 3, 200, 12};
        for (int i = 0; i < 5; i++) begin
            while (edges < at[i]) @(posedge clk);
            #(37.0 + 11.0 * i) pd = 1'b1;
            repeat (length[i]) @(posedge clk);
            #29 pd = 1'b0;
        end
        early = 1'b0;
        while (!(u0.calibrated && reference.calibrated && late.calibrated) && edges < 3 * CALIBRATION_LIMIT) begin
            @(posedge clk);
            #3;
            if (valid && !u0.calibrated) early = 1'b1;
        end
        report("interrupted calibration finishes without an early valid",
               u0.calibrated === 1'b1 && !early);
        report("interrupted calibration gives the weights of an uninterrupted one",
               same_weights("interrupted", 0));
        report("calibration after power-on in power-down gives the same weights",
               same_weights("late", 1));

        // Take the steady code, which noise does not move
        v = 0.2;
        convert(v, steady, ok);
        count = 0;
        for (int i = 0; i < 16; i++) begin
            await_valid(20, ok);
            if (!ok || code != steady || code_reference != steady) count++;
        end
        $display("powerdown: steady code %0d at %.3f V, %0d of 16 codes differ", steady, v, count);
        report("codes repeat exactly without noise, and match the reference", ok && count == 0);

        // Drop a conversion at cycle 5 and after its last strobe
        for (int i = 0; i < 2; i++) begin
            int cycle;
            cycle = i == 0 ? 5 : 11;
            await_valid(20, ok);
            repeat (cycle) @(posedge clk);
            #(i == 0 ? 30.0 : 120.0) pd = 1'b1;
            valids = 0;
            repeat (6) begin
                @(posedge clk);
                #3 if (valid) valids++;
            end
            #20 pd = 1'b0;
            report($sformatf("pd in cycle %0d gives no valid", cycle), valids == 0);
            wake(v, steady, $sformatf("wake-up after pd in cycle %0d, release after an edge", cycle));
        end

        // Wake up with the release just before an edge
        await_valid(20, ok);
        repeat (3) @(posedge clk);
        #50 pd = 1'b1;
        repeat (10) @(posedge clk);
        #(PERIOD - 1.0) pd = 1'b0;
        wake(v, steady, "wake-up, release 1 ns before an edge");

        report("weights kept through every power-down", same_weights("after wake-up", 0));
    endtask

    // Mismatched banks, offsets and comparator, with noise
    task automatic mismatch_case();
        power_on();
        $display("mismatch: radix_a %.4f radix_b %.4f dac_a %.4f dac_b %.4f", u0.radix_a, u0.radix_b,
                 u0.dac_a, u0.dac_b);
        sweep("mismatched stage, DC ramp", TOLERANCE);
    endtask

    // Code spread of one input with an input noise of a few LSB
    task automatic noise_case();
        int  result, count;
        bit  ok;
        real sum, square, mean, spread, expected;
        power_on();
        convert(0.1003, result, ok);
        sum = 0.0;
        square = 0.0;
        count = 0;
        repeat (128) begin
            await_valid(20, ok);
            if (!ok) break;
            sum = sum + code;
            square = square + real'(code) * real'(code);
            count++;
        end
        mean = count > 0 ? sum / count : 0.0;
        spread = count > 1 ? $sqrt(square / count - mean * mean) : 0.0;

        // Rounding adds 1/12 LSB^2 of variance
        expected = $sqrt((u0.noise_rms / LSB) ** 2 + 1.0 / 12.0);
        $display("noise: noise_rms %.3f LSB, %0d codes, mean %.3f, spread %.3f LSB rms, expected %.3f",
                 u0.noise_rms / LSB, count, mean, spread, expected);
        report("noise case runs with at least 1 LSB of input noise", u0.noise_rms >= LSB);
        report("code spread within 20% of the input noise", count == 128 &&
               spread >= 0.8 * expected && spread <= 1.2 * expected);
    endtask

    string name;

    initial begin
        if (!$value$plusargs("case=%s", name)) $fatal(1, "model_tb: no +case given");
        $display("model testbench: case %s", name);
        if (name == "typical")        typical_case();
        else if (name == "offset")    offset_case();
        else if (name == "powerdown") powerdown_case();
        else if (name == "mismatch")  mismatch_case();
        else if (name == "noise")     noise_case();
        else                          $fatal(1, "model_tb: unknown case %s", name);
        $display("failures = %0d", failures);
        $display("model testbench done");
        $finish;
    end

endmodule
