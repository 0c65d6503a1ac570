// Sine record on the model

`timescale 1ns/1ps

module spectrum_record;

    localparam real PERIOD = 1000.0 / 6.0;
    localparam real PI     = 3.14159265358979323846;

    // Record settings
    integer conversions;
    integer cycles;
    integer skip;
    integer edge_limit;
    real    amplitude;
    string  path;

    logic       clk = 1'b0;
    logic       pd  = 1'b0;
    real        vinp = 0.9;
    real        vinn = 0.9;
    wire  [9:0] code;
    wire        valid;

    neeradix_adc u0 (.clk, .pd, .vinp, .vinn, .code, .valid);

    initial begin
        if (!$value$plusargs("conversions=%d", conversions)) conversions = 4096;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 2039;
        if (!$value$plusargs("skip=%d", skip)) skip = 4;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.56644;
        if (!$value$plusargs("record=%s", path)) path = "record.txt";
        if (conversions < 16 || cycles < 1 || cycles >= conversions)
            $fatal(1, "spectrum_record: %0d cycles in %0d conversions is no record", cycles, conversions);

        // Allow calibration at the largest average count, then the record
        edge_limit = 12 * (conversions + skip) + 200000;
        $display("spectrum_record: %0d conversions, %0d sine cycles, amplitude %g V", conversions, cycles, amplitude);
    end

    // Run the 6 MHz clock
    always #(PERIOD / 2.0) clk = ~clk;

    // Drive the sine
    // The input is set half a period ahead, so that the value present before
    // each rising edge is the sine at that edge's nominal time. The phase is
    // taken from the edge count rather than $realtime, because the 1 ps
    // rounding of the half period would break the record's coherence.
    integer edges = 0;
    real    phase;

    always @(negedge clk) begin
        phase = 2.0 * PI * real'(cycles) * real'(edges + 1) / (12.0 * real'(conversions));
        vinp = 0.9 + amplitude * $sin(phase) / 2.0;
        vinn = 0.9 - amplitude * $sin(phase) / 2.0;
    end

    // Collect codes after calibration
    integer handle;
    integer taken   = 0;
    integer skipped = 0;

    initial begin
        handle = $fopen(path, "w");
        if (handle == 0) $fatal(1, "spectrum_record: cannot write %s", path);
    end

    always @(posedge clk) edges = edges + 1;

    // Read valid and code at the falling edge, clear of the logic's own edge
    always @(negedge clk) begin
        if (edges > edge_limit)
            $fatal(1, "spectrum_record: %0d codes after %0d edges, calibration %s", taken, edges,
                   u0.calibrated ? "done" : "not done");
        if (valid && u0.calibrated) begin
            if (skipped < skip) begin
                skipped = skipped + 1;
            end else begin
                $fdisplay(handle, "%0d", code);
                taken = taken + 1;
                if (taken == conversions) begin
                    $fclose(handle);
                    $display("spectrum_record: %0d codes written to %s after %0d edges, %0d residues clipped",
                             taken, path, edges, u0.clipped);
                    $finish;
                end
            end
        end
    end

endmodule
