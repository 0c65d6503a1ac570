// Logic testbench

`timescale 1ns/1ps

module neeradix_logic_tb;

    localparam real HALF_PERIOD = 1000.0 / 12.0;
    localparam real LSB         = 1.2 / 1024.0;
    localparam real TOLERANCE   = 1.5;
    localparam real MEAN_TOLERANCE = 0.25;
    localparam int  CALIBRATION_LIMIT = 245;
    localparam int  WAKE_LIMIT        = 17;

    localparam int NONE = 0, SAMPLE_INPUT = 1, SAMPLE_OUTPUT = 2, HOLD = 3,
                   AMPLIFY_POS = 4, AMPLIFY_NEG = 5, BAD = 6;

    logic       clk      = 1'b0;
    logic       clock_on = 1'b1;
    logic       rst_n    = 1'b1;
    logic       pd       = 1'b0;
    logic [1:0] cal_avg  = 2'd0;
    wire        decision;
    wire [16:0] control;
    wire        pd_analog;
    wire        cmfb_reset;
    wire [9:0]  code;
    wire        valid;
    wire        calibrated;

    neeradix_logic dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .pd         (pd),
        .cal_avg    (cal_avg),
        .decision   (decision),
        .control    (control),
        .pd_analog  (pd_analog),
        .cmfb_reset (cmfb_reset),
        .code       (code),
        .valid      (valid),
        .calibrated (calibrated)
    );

    stage_model stage (
        .clk        (clk),
        .control    (control),
        .pd_analog  (pd_analog),
        .cmfb_reset (cmfb_reset),
        .decision   (decision)
    );

    // Run the 6 MHz clock, which stops low
    initial forever begin
        #(HALF_PERIOD);
        if (clock_on || clk) clk = ~clk;
    end

    integer edges = 0;
    always @(posedge clk) edges = edges + 1;

    // Record the results
    integer failures = 0;

    task automatic report(input string name, input bit ok);
        $display("%s: %s", ok ? "PASS" : "FAIL", name);
        if (!ok) failures = failures + 1;
    endtask

    // Watch for unknown outputs after the first reset
    bit     watch_unknown = 1'b0;
    integer unknown       = 0;

    always @(negedge rst_n) watch_unknown = 1'b1;

    always @(posedge clk) begin
        #2;
        if (watch_unknown && ((^{control, pd_analog, cmfb_reset, code, valid, calibrated}) === 1'bx)) begin
            unknown = unknown + 1;
            if (unknown <= 5)
                $display("unknown output at %0t ns: control %b code %b valid %b calibrated %b pd_analog %b cmfb_reset %b",
                         $time, control, code, valid, calibrated, pd_analog, cmfb_reset);
        end
    end

    // Classify one bank setting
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

    // Follow every conversion against the cycle table
    int conversion_cycle   = -1;
    bit conversion_first_b = 1'b0;
    bit conversion_vin     = 1'b0;
    int conversion_forced  = 0;
    bit forced_by_comparator = 1'b0;
    int sequence_errors    = 0;
    int valid_errors       = 0;
    bit previous_valid     = 1'b0;

    bit record_trace = 1'b0;
    int trace_count  = 0;
    int trace_first_b [0:63];
    int trace_length  [0:63];
    int trace_forced  [0:63];
    bit trace_comparator [0:63];

    task automatic sequence_error(input string what);
        sequence_errors = sequence_errors + 1;
        if (sequence_errors <= 10)
            $display("sequence: %s at %0t ns (cycle %0d, control %017b)", what, $time, conversion_cycle, control);
    endtask

    task automatic finish_conversion();
        if (conversion_cycle >= 0 && record_trace && !conversion_vin && trace_count < 64) begin
            trace_first_b[trace_count]    = conversion_first_b;
            trace_length[trace_count]     = conversion_cycle + 1;
            trace_forced[trace_count]     = conversion_forced;
            trace_comparator[trace_count] = forced_by_comparator;
            trace_count = trace_count + 1;
        end
    endtask

    always @(posedge clk) begin
        bit d;
        int a, b, first, other, amplifier, sign;
        bit start, idle, last_normal;
        d = decision;
        #2;
        a = classify(control[6:0]);
        b = classify(control[13:7]);
        start = control[14] && ((a == SAMPLE_INPUT && b == SAMPLE_OUTPUT) ||
                                (b == SAMPLE_INPUT && a == SAMPLE_OUTPUT));
        idle  = control[14] && a == SAMPLE_OUTPUT && b == SAMPLE_OUTPUT && !control[15] && !control[16];
        last_normal = conversion_cycle == 11 && conversion_vin;

        // Valid comes with the edge that ends cycle 11, for one cycle
        if (stage.checking) begin
            if (valid && !last_normal) begin
                valid_errors = valid_errors + 1;
                $display("valid: outside the last edge of a conversion at %0t ns", $time);
            end
            if (valid && previous_valid) begin
                valid_errors = valid_errors + 1;
                $display("valid: longer than one cycle at %0t ns", $time);
            end
        end
        previous_valid = valid;

        if (start) begin
            if (start && control[15] == control[16]) sequence_error("cycle 0 without exactly one input source");
            finish_conversion();
            conversion_cycle     = 0;
            conversion_first_b   = b == SAMPLE_INPUT;
            conversion_vin       = control[15];
            conversion_forced    = 0;
            forced_by_comparator = 1'b0;
        end else if (idle) begin
            finish_conversion();
            conversion_cycle = -1;
        end else if (conversion_cycle >= 0) begin
            conversion_cycle = conversion_cycle + 1;
            first = conversion_first_b ? b : a;
            other = conversion_first_b ? a : b;
            if (control[16:14] != 3'b000) sequence_error("reset or input bus on after cycle 0");
            amplifier = NONE;
            if (conversion_cycle == 1) begin
                if (first != HOLD || other != SAMPLE_OUTPUT) sequence_error("cycle 1 is not a hold");
            end else if (conversion_cycle % 2 == 0) begin
                if (other != SAMPLE_OUTPUT) sequence_error("second bank not sampling in an even cycle");
                amplifier = first;
            end else begin
                if (first != SAMPLE_OUTPUT) sequence_error("first bank not sampling in an odd cycle");
                amplifier = other;
            end
            if (conversion_cycle >= 2) begin
                if (amplifier != AMPLIFY_POS && amplifier != AMPLIFY_NEG)
                    sequence_error("no amplifying bank");
                sign = amplifier == AMPLIFY_POS ? 1 : -1;
                if (conversion_cycle == 2) begin
                    conversion_forced    = sign;
                    forced_by_comparator = sign == (d ? 1 : -1);
                end
                if (sign != (d ? 1 : -1) && (conversion_vin || conversion_cycle != 2))
                    sequence_error("DAC does not follow the decision");
            end
            if (conversion_cycle > 14) sequence_error("conversion longer than 15 cycles");
        end else if (stage.checking) begin
            sequence_error("configuration outside a conversion");
        end
    end

    // Pulse rst_n with pd low and return the edge count at release
    task automatic pulse_reset(input logic [1:0] average, output int release_edge);
        cal_avg = average;
        @(posedge clk);
        #20 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #40 rst_n = 1'b1;
        release_edge = edges;
        stage.checking = 1'b1;
    endtask

    // Wait until a conversion enters cycle 0, from vin or from vcm
    task automatic await_start(input bit from_vin);
        do begin
            @(posedge clk);
            #3;
        end while (!(from_vin ? control[15] : control[16]));
    endtask

    // Count edges from reset release to the first normal cycle 0
    task automatic await_normal(input int release_edge, input int limit,
                                output int count, output int first_calibration, output bit first_b);
        first_calibration = -1;
        first_b = 1'b0;
        count = -1;
        while (edges - release_edge < limit) begin
            @(posedge clk);
            #3;
            if (control[16] && first_calibration < 0) begin
                first_calibration = edges - release_edge;
                first_b = classify(control[13:7]) == SAMPLE_INPUT;
            end
            if (control[15]) begin
                count = edges - release_edge;
                break;
            end
        end
    endtask

    // Convert one input and wait for its code
    task automatic convert(input real v, output int result, output bit ok);
        int waited;
        stage.vin = v;
        ok = 1'b0;
        result = -1;
        waited = 0;
        do begin
            @(posedge clk);
            #3;
            waited = waited + 1;
        end while (!control[15] && waited < 40);
        if (!control[15]) return;
        repeat (12) begin
            @(posedge clk);
            #3;
            if (valid) begin
                result = code;
                ok = 1'b1;
                return;
            end
        end
    endtask

    function automatic real ideal(input real v);
        ideal = 512.0 + v / LSB;
    endfunction

    // Sweep DC inputs over the range
    task automatic sweep(input string label);
        real v, error, worst, worst_v, mean;
        int  result, missing;
        bit  ok;
        real inputs [0:7];
        inputs = '{-0.595, -0.55, -0.30, -0.05, 0.07, 0.31, 0.56, 0.595};
        worst = 0.0;
        worst_v = 0.0;
        mean = 0.0;
        missing = 0;
        for (int i = 0; i < 8 + 120; i++) begin
            v = i < 8 ? inputs[i] : -0.595 + 1.19 * (i - 8) / 119.0;
            convert(v, result, ok);
            if (!ok) begin
                missing = missing + 1;
                continue;
            end
            error = result - ideal(v);
            mean = mean + error / 128.0;
            if (error < 0) error = -error;
            if (error > worst) begin
                worst = error;
                worst_v = v;
            end
        end
        $display("%s: 128 inputs, worst error %.3f LSB at %.4f V, mean error %.3f LSB, %0d without valid",
                 label, worst, worst_v, mean, missing);
        report(label, missing == 0 && worst <= TOLERANCE && mean <= MEAN_TOLERANCE && -mean <= MEAN_TOLERANCE);
    endtask

    // Set the stage stand-in
    task automatic set_stage(input real ratio_a, input real ratio_b, input real ota, input real comparator);
        stage.step_a = 13.0 / 14.0 * ratio_a;
        stage.step_b = 13.0 / 14.0 * ratio_b;
        stage.gain_a = 1.0 + stage.step_a;
        stage.gain_b = 1.0 + stage.step_b;
        stage.ota_offset = ota;
        stage.comparator_offset = comparator;
        $display("stage: gain A %.4f, gain B %.4f, OTA offset %.1f mV, comparator offset %.1f mV",
                 stage.gain_a, stage.gain_b, ota * 1e3, comparator * 1e3);
    endtask

    // Calibrate and sweep with one stage and one average count
    task automatic calibrate_and_sweep(input logic [1:0] average, input string label, output int count);
        int release_edge, first_calibration;
        bit first_b;
        pulse_reset(average, release_edge);
        await_normal(release_edge, 20000, count, first_calibration, first_b);
        $display("%s: calibration took %0d cycles from reset release, calibrated = %b", label, count, calibrated);
        if (count < 0 || !calibrated) report({label, " calibration finishes"}, 1'b0);
        sweep({label, " DC inputs"});
    endtask

    // Check the calibration schedule against the cycle table
    task automatic check_schedule(output bit ok);
        int n;
        ok = trace_count == 17;
        n = 0;
        for (int k = 8; k >= 1; k--) begin
            for (int s = 0; s < 2; s++) begin
                if (n < trace_count) begin
                    if (trace_first_b[n] != (k % 2 == 0) || trace_length[n] != 16 - k ||
                        trace_forced[n] != (s == 0 ? 1 : -1)) begin
                        ok = 1'b0;
                        $display("schedule: conversion %0d for W(%0d) has bank %s, %0d cycles, forced %0d",
                                 n, k, trace_first_b[n] ? "B" : "A", trace_length[n], trace_forced[n]);
                    end
                end
                n = n + 1;
            end
        end
        if (trace_count > 16 && (trace_first_b[16] != 0 || trace_length[16] != 15 || !trace_comparator[16])) begin
            ok = 1'b0;
            $display("schedule: offset conversion has bank %s, %0d cycles", trace_first_b[16] ? "B" : "A",
                     trace_length[16]);
        end
        $display("schedule: %0d calibration conversions recorded", trace_count);
        for (int i = 0; i < trace_count; i++)
            $display("schedule: conversion %0d bank %s, %0d cycles, cycle 2 DAC %0d", i,
                     trace_first_b[i] ? "B" : "A", trace_length[i], trace_forced[i]);
    endtask

    // Wait for the first valid after pd release and count its edges
    int analog_edge, cmfb_edge, start_edge;

    task automatic count_wake(input int release_edge, input realtime release_time,
                              output int count, output realtime delay, output int result, output bit early);
        early = 1'b0;
        count = -1;
        result = -1;
        analog_edge = -1;
        cmfb_edge = -1;
        start_edge = -1;
        while (edges - release_edge < 40) begin
            @(posedge clk);
            #3;
            if (!pd_analog && analog_edge < 0) analog_edge = edges - release_edge;
            if (!cmfb_reset && cmfb_edge < 0)  cmfb_edge = edges - release_edge;
            if ((control[15] || control[16]) && start_edge < 0) start_edge = edges - release_edge;
            if (valid) begin
                count  = edges - release_edge;
                delay  = $realtime - 3.0 - release_time;
                result = code;
                if (count < 12) early = 1'b1;
                break;
            end
        end
        $display("wake-up: pd_analog falls at edge %0d, cmfb_reset at edge %0d, cycle 0 at edge %0d, valid at edge %0d",
                 analog_edge, cmfb_edge, start_edge, count);
    endtask

    int  calibration_cycles;
    int  release_edge, first_calibration, result, count, other_count;
    bit  first_b, ok, early;
    realtime delay, release_time;
    int  valids;
    bit  unknown_before_reset;
    logic [14:1][18:0] weights_reference;
    logic [18:0]       offset_reference;
    logic [14:1][18:0] weights_first;
    logic [18:0]       offset_first;
    bit  same;

    // Compare the weight register and the offset with a reference
    task automatic compare_weights(input logic [14:1][18:0] weights, input logic [18:0] offset,
                                   output bit same);
        same = calibrated;
        for (int k = 1; k <= 14; k++)
            if (dut.weights.weight[k] !== weights[k]) begin
                same = 1'b0;
                $display("W(%0d) = %0d, reference %0d", k, dut.weights.weight[k], $signed(weights[k]));
            end
        if (dut.calibration.offset !== offset) begin
            same = 1'b0;
            $display("offset = %0d, reference %0d", dut.calibration.offset, $signed(offset));
        end
    endtask

    initial begin
        $display("logic testbench: stand-in stage, 6 MHz clock");

        // Case 3 and 7: pd low from time zero, then a reset pulse
        set_stage(1.008, 0.993, 4.5e-3, 9e-3);
        repeat (3) @(posedge clk);
        #3 unknown_before_reset = (^{control, pd_analog, cmfb_reset, code, valid, calibrated}) === 1'bx;
        $display("case 2: outputs before the first reset are %s", unknown_before_reset ? "unknown" : "known");
        $display("case 3: pd low from time zero, rst_n pulsed");
        record_trace = 1'b1;
        pulse_reset(2'd0, release_edge);
        await_normal(release_edge, 5000, calibration_cycles, first_calibration, first_b);
        record_trace = 1'b0;
        $display("first calibration cycle 0 at edge %0d after release, bank %s first", first_calibration,
                 first_b ? "B" : "A");
        report("case 3 calibration starts with pd low from time zero",
               first_calibration == 4 && first_b && calibrated);
        check_schedule(ok);
        report("case 3 calibration schedule (W(8) to W(1), both signs, then offset)", ok);
        $display("calibration cycles (cal_avg = 0): %0d", calibration_cycles);
        report($sformatf("case 7 calibration takes %0d cycles, at most %0d", calibration_cycles, CALIBRATION_LIMIT),
               calibration_cycles > 0 && calibration_cycles <= CALIBRATION_LIMIT);
        for (int k = 1; k <= 14; k++) weights_first[k] = dut.weights.weight[k];
        offset_first = dut.calibration.offset;

        // Case 1: DC inputs after calibration
        $display("case 1: DC inputs after calibration");
        sweep("case 1 cal_avg 0, OTA offset +4.5 mV DC inputs");
        set_stage(0.994, 1.006, -4.5e-3, -9e-3);
        calibrate_and_sweep(2'd2, "case 1 cal_avg 2, OTA offset -4.5 mV", count);
        calibrate_and_sweep(2'd0, "case 1 cal_avg 0, OTA offset -4.5 mV", count);
        set_stage(1.008, 0.993, 4.5e-3, 9e-3);
        calibrate_and_sweep(2'd2, "case 1 cal_avg 2, OTA offset +4.5 mV", count);

        // Case 4: pd during a conversion
        $display("case 4: pd during a conversion");
        stage.vin = 0.2;
        await_start(1'b1);
        repeat (5) @(posedge clk);
        #30 pd = 1'b1;
        valids = 0;
        repeat (6) begin
            @(posedge clk);
            #3 if (valid) valids = valids + 1;
        end
        #20 pd = 1'b0;
        release_edge = edges;
        release_time = $realtime;
        count_wake(release_edge, release_time, count, delay, result, early);
        report("case 4 pd in cycle 5 drops the conversion", valids == 0 && !early && count > 0);

        await_start(1'b1);
        repeat (11) @(posedge clk);
        #120 pd = 1'b1;
        valids = 0;
        repeat (3) begin
            @(posedge clk);
            #3 if (valid) valids = valids + 1;
        end
        #20 pd = 1'b0;
        release_edge = edges;
        release_time = $realtime;
        count_wake(release_edge, release_time, count, delay, result, early);
        report("case 4 pd after the last strobe drops the conversion", valids == 0 && !early && count > 0);

        await_start(1'b1);
        repeat (4) @(posedge clk);
        @(negedge clk);
        #10;
        clock_on = 1'b0;
        pd = 1'b1;
        count = edges;
        #5;
        ok = pd_analog === 1'b1 && cmfb_reset === 1'b1;
        #2000;
        ok = ok && pd_analog === 1'b1 && cmfb_reset === 1'b1 && edges == count;
        report("case 4 pd with clk stopped raises pd_analog and cmfb_reset with no clock edge", ok);
        pd = 1'b0;
        #1000;
        report("case 4 pd released with clk stopped keeps pd_analog until clock edges",
               pd_analog === 1'b1 && cmfb_reset === 1'b1 && edges == count);
        release_edge = edges;
        release_time = $realtime;
        clock_on = 1'b1;
        count_wake(release_edge, release_time, count, delay, result, early);
        $display("restart after stopped clock: valid after %0d edges, code %0d", count, result);
        report("case 4 wake-up after a stopped clock", count > 0 && count <= WAKE_LIMIT && !early &&
               (result - ideal(0.2) <= TOLERANCE) && (ideal(0.2) - result <= TOLERANCE));

        // Drop calibration conversions whose last decision power-down spoils
        set_stage(1.008, 0.993, 4.5e-3, 9e-3);
        pulse_reset(2'd0, release_edge);
        for (int hit = 0; hit < 6; hit++) begin
            await_start(1'b0);
            repeat (7) @(posedge clk);
            #30 pd = 1'b1;
            repeat (5) @(posedge clk);
            #29 pd = 1'b0;
        end
        await_normal(release_edge, 5000, count, first_calibration, first_b);
        compare_weights(weights_first, offset_first, same);
        report("case 4 pd before the last strobe of calibration conversions leaves the weights unchanged", same);

        // Case 6: wake-up at the worst and the best release phase
        $display("case 6: wake-up");
        convert(-0.31, other_count, ok);
        for (int phase = 0; phase < 2; phase++) begin
            string when;
            when = phase == 0 ? "after" : "before";
            repeat (3) @(posedge clk);
            #50 pd = 1'b1;
            repeat (10) @(posedge clk);
            if (phase == 0) #1;
            else            #(2.0 * HALF_PERIOD - 1.0);
            pd = 1'b0;
            release_edge = edges;
            release_time = $realtime;
            count_wake(release_edge, release_time, count, delay, result, early);
            $display("release 1 ns %s an edge: valid at edge %0d, %.3f us, code %0d (steady %0d)",
                     when, count, delay / 1000.0, result, other_count);
            report($sformatf("case 6 pd_analog released at edge 2, cmfb_reset and cycle 0 at edge 4, release %s an edge",
                             when), analog_edge == 2 && cmfb_edge == 4 && start_edge == 4);
            report($sformatf("case 6 wake-up within %0d cycles, release %s an edge", WAKE_LIMIT, when),
                   count > 0 && count <= WAKE_LIMIT && delay <= WAKE_LIMIT * 2.0 * HALF_PERIOD &&
                   result == other_count);
        end

        // Case 5: cal_avg 3, interrupted and not
        $display("case 5: cal_avg 3 with and without power-down windows");
        pulse_reset(2'd3, release_edge);
        await_normal(release_edge, 40000, count, first_calibration, first_b);
        $display("uninterrupted calibration with cal_avg 3: %0d cycles", count);
        for (int k = 1; k <= 14; k++) weights_reference[k] = dut.weights.weight[k];
        offset_reference = dut.calibration.offset;
        for (int k = 1; k <= 8; k++)
            $display("W(%0d) = %.3f LSB", k, $signed(weights_reference[k]) / 256.0);
        $display("offset = %.3f LSB", $signed(offset_reference) / 256.0);

        pulse_reset(2'd3, release_edge);
        for (int hit = 0; hit < 2; hit++) begin
            await_start(1'b0);
            repeat (7) @(posedge clk);
            #(hit == 0 ? 30.0 : 120.0) pd = 1'b1;
            repeat (5) @(posedge clk);
            #29 pd = 1'b0;
        end
        begin : windows
            int active [0:5];
            int sleep [0:5];
            int window;
            active = '{1500, 700, 1500, 1100, 400, 1300};
            sleep  = '{40, 3, 200, 12, 90, 7};
            window = 0;
            while (!calibrated && window < 120) begin
                repeat (active[window % 6]) @(posedge clk);
                #(37.0 + 11.0 * (window % 7));
                if (window % 3 == 2) begin
                    clock_on = 1'b0;
                    pd = 1'b1;
                    #(sleep[window % 6] * 2.0 * HALF_PERIOD);
                    pd = 1'b0;
                    #500 clock_on = 1'b1;
                end else begin
                    pd = 1'b1;
                    repeat (sleep[window % 6]) @(posedge clk);
                    #29 pd = 1'b0;
                end
                window = window + 1;
            end
            $display("interrupted calibration: %0d power-down windows, calibrated = %b", window, calibrated);
        end
        compare_weights(weights_reference, offset_reference, same);
        report("case 5 interrupted calibration finishes with the uninterrupted weights", same);
        await_start(1'b1);
        sweep("case 5 cal_avg 3 DC inputs");

        // Case 2 and the switch rules over the whole run
        $display("stage: %0d cycles, %0d illegal configurations, %0d sequence errors, %0d valid errors",
                 stage.cycles, stage.illegal, sequence_errors, valid_errors);
        report("control sequence follows the cycle table", stage.illegal == 0 && sequence_errors == 0 &&
               valid_errors == 0);
        $display("unknown outputs at rising edges after reset: %0d", unknown);
        report("case 2 no unknown output after reset (the check sees the outputs before reset as unknown)",
               unknown_before_reset && watch_unknown && unknown == 0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        if (failures == 0) begin
            $display("logic testbench: PASS");
            $finish;
        end else begin
            $display("logic testbench: FAIL, %0d failing checks", failures);
            $fatal(1, "logic testbench failed");
        end
    end

endmodule
