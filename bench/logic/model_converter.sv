// Model converter run on DC inputs

`timescale 1ns/1ps

module model_converter;

    localparam real PERIOD = 1000.0 / 6.0;
    localparam real VCM    = 0.9;

    // Calibration with a count of 1 reaches its first valid after 237 cycles
    localparam int CALIBRATION_LIMIT = 400;

    logic clk = 1'b0;
    logic pd  = 1'b0;
    real  vinp = VCM;
    real  vinn = VCM;
    wire [9:0] code;
    wire       valid;

    neeradix_adc #(.CAL_AVG(0)) u0 (.clk, .pd, .vinp, .vinn, .code, .valid);

    // Run the 6 MHz clock
    initial forever #(PERIOD / 2.0) clk = ~clk;

    real inputs [$];

    // Read the inputs
    // +inputs=FILE gives one differential voltage a line, with # for
    // comments. Without it the inputs are the converter bench's six.
    task automatic read_inputs();
        string path, line, rest;
        int    file, count;
        real   value;
        if (!$value$plusargs("inputs=%s", path)) begin
            inputs = '{-0.55, -0.30, -0.05, 0.07, 0.31, 0.56};
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_converter: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#") continue;
            count = $sscanf(line, "%f%s", value, rest);
            if (count != 1) $fatal(1, "model_converter: %s: not a voltage: %s", path, line);
            inputs.push_back(value);
        end
        $fclose(file);
        if (inputs.size() == 0) $fatal(1, "model_converter: %s holds no input", path);
    endtask

    // Wait for the next valid, up to a number of edges
    task automatic await_valid(input int limit);
        for (int waited = 0; waited < limit; waited++) begin
            @(posedge clk);
            #3;
            if (valid) return;
        end
        $fatal(1, "model_converter: no valid within %0d edges", limit);
    endtask

    initial begin
        read_inputs();
        $display("model converter: %0d inputs, calibration count 1", inputs.size());

        // Wait for calibration, which ends in the first valid
        await_valid(CALIBRATION_LIMIT);

        // Convert each input, dropping the conversion that may have sampled the last one
        for (int i = 0; i < inputs.size(); i++) begin
            #20;
            vinp = VCM + inputs[i] / 2.0;
            vinn = VCM - inputs[i] / 2.0;
            await_valid(20);
            await_valid(20);
            $display("model input %.3f code %0d", inputs[i], code);
        end
        $display("model done");
        $finish;
    end

endmodule
