// Weight calibration and normalisation

module weight_calibration #(
    parameter int WEIGHT_WIDTH = 19,
    parameter int SUM_WIDTH    = 21,
    parameter int DIGIT        = 9
) (
    input  logic                           clk,
    input  logic                           rst_n,
    input  logic [1:0]                     cal_avg,
    input  logic                           standby,
    input  logic                           calibration_end,
    input  logic signed [SUM_WIDTH-1:0]    partial,

    // progress, now and after the pending conversion
    output logic                           commit,
    output logic [1:0]                     phase,
    output logic [3:0]                     weight_index,
    output logic                           forced_minus,
    output logic [1:0]                     next_phase,
    output logic [3:0]                     next_weight_index,
    output logic                           next_forced_minus,

    // weight register access
    output logic                           scaling,
    output logic [3:0]                     scale_index,
    input  logic signed [WEIGHT_WIDTH-1:0] weight,
    output logic                           write_enable,
    output logic [3:0]                     write_index,
    output logic signed [WEIGHT_WIDTH-1:0] write_value,

    output logic signed [WEIGHT_WIDTH-1:0] offset,
    output logic                           calibrated
);

    localparam logic [1:0] WEIGHTS = 2'd0;
    localparam logic [1:0] OFFSET  = 2'd1;
    localparam logic [1:0] SCALE   = 2'd2;
    localparam logic [1:0] DONE    = 2'd3;

    localparam int TOTAL_WIDTH    = SUM_WIDTH + 7;
    localparam int QUOTIENT_WIDTH = 17;
    localparam int PRODUCT_WIDTH  = WEIGHT_WIDTH + QUOTIENT_WIDTH + 1;
    localparam int WIDE_WIDTH     = PRODUCT_WIDTH > TOTAL_WIDTH + 1 ? PRODUCT_WIDTH : TOTAL_WIDTH + 1;

    // Vr/LSB = 529.07 LSB in 1/256 LSB
    localparam logic [SUM_WIDTH-1:0] FULL_SCALE = 21'd135442;

    // W(9) to W(14) plus the remainder W(14)*14/13, all nominal
    localparam logic signed [SUM_WIDTH-1:0] TAIL = 21'sd710;

    // Limit a wide value to the weight width
    function automatic logic signed [WEIGHT_WIDTH-1:0] saturate(input logic signed [WIDE_WIDTH-1:0] value);
        localparam logic signed [WIDE_WIDTH-1:0] HIGH = (1 <<< (WEIGHT_WIDTH - 1)) - 1;
        localparam logic signed [WIDE_WIDTH-1:0] LOW  = -(1 <<< (WEIGHT_WIDTH - 1));
        if (value > HIGH)     saturate = HIGH[WEIGHT_WIDTH-1:0];
        else if (value < LOW) saturate = LOW[WEIGHT_WIDTH-1:0];
        else                  saturate = value[WEIGHT_WIDTH-1:0];
    endfunction

    // Divide by 2^shift with rounding
    function automatic logic signed [WIDE_WIDTH-1:0] round_shift(input logic signed [TOTAL_WIDTH-1:0] value,
                                                                  input logic [2:0] shift);
        logic signed [WIDE_WIDTH-1:0] wide;
        wide = WIDE_WIDTH'(value);
        if (shift != 0) wide = wide + (WIDE_WIDTH'(1) <<< (shift - 3'd1));
        round_shift = wide >>> shift;
    endfunction

    logic [5:0]                    repetition;
    logic [1:0]                    average;
    logic signed [TOTAL_WIDTH-1:0] total;
    logic signed [SUM_WIDTH-1:0]   sum;

    logic [5:0]                    limit;
    logic                          full;
    logic                          weight_done;
    logic                          offset_done;
    logic                          scale_write;
    logic signed [TOTAL_WIDTH-1:0] update;
    logic signed [WEIGHT_WIDTH-1:0] measured;

    assign limit       = (6'd1 << {average, 1'b0}) - 6'd1;
    assign full        = repetition == limit;
    assign weight_done = phase == WEIGHTS && forced_minus && full;
    assign offset_done = phase == OFFSET && full;

    // Predict the progress after a completed conversion
    assign next_forced_minus = phase == WEIGHTS && !forced_minus;
    assign next_weight_index = weight_done ? weight_index - 4'd1 : weight_index;
    assign next_phase        = weight_done && weight_index == 1 ? OFFSET
                             : offset_done                      ? SCALE
                             : phase;

    // T(-) adds and T(+) subtracts, so the total is twice the weight
    assign update = phase == WEIGHTS && !forced_minus ? total - TOTAL_WIDTH'(partial)
                                                      : total + TOTAL_WIDTH'(partial);

    // A weight is half its total, the offset is not
    assign measured = saturate(round_shift(update, {average, phase == WEIGHTS}));

    // Commit a conversion a cycle after its last decision. One flop samples
    // standby at the final edge, so power-down cannot split the update.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) commit <= 1'b0;
        else        commit <= calibration_end && !standby;
    end

    // Hold the average count for a whole measurement
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                              average <= '0;
        else if (repetition == 0 && !forced_minus) average <= cal_avg;
    end

    // Accumulate the measurements
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= WEIGHTS;
            weight_index <= 4'd8;
            forced_minus <= 1'b0;
            repetition   <= '0;
            total        <= '0;
            sum          <= TAIL;
            offset       <= '0;
        end else if (commit) begin
            phase        <= next_phase;
            weight_index <= next_weight_index;
            forced_minus <= next_forced_minus;
            if (weight_done) begin
                repetition <= '0;
                total      <= '0;
                sum        <= sum + SUM_WIDTH'(measured);
            end else if (offset_done) begin
                repetition <= '0;
                total      <= '0;
                offset     <= measured;
            end else begin
                if (phase == OFFSET || forced_minus) repetition <= repetition + 6'd1;
                total <= update;
            end
        end else if (scale_write && scale_index == 15) begin
            phase  <= DONE;
            offset <= write_value;
        end
    end

    // Divide full scale by the weight sum, one quotient bit a cycle
    logic [SUM_WIDTH:0]          remainder;
    logic [QUOTIENT_WIDTH-1:0]   quotient;
    logic [4:0]                  step;
    logic                        divided;
    logic [SUM_WIDTH:0]          difference;
    logic                        too_small;

    assign difference = remainder - (SUM_WIDTH + 1)'(unsigned'(sum));
    assign too_small  = (sum <<< 1) <= $signed({1'b0, FULL_SCALE});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= (SUM_WIDTH + 1)'(FULL_SCALE);
            quotient  <= '0;
            step      <= '0;
            divided   <= 1'b0;
        end else if (!divided && (phase == OFFSET || phase == SCALE)) begin
            // A sum below half of full scale would overflow the quotient
            if (step == 0 && too_small) begin
                quotient <= '1;
                divided  <= 1'b1;
            end else begin
                remainder <= (difference[SUM_WIDTH] ? remainder : difference) << 1;
                quotient  <= {quotient[QUOTIENT_WIDTH-2:0], ~difference[SUM_WIDTH]};
                step      <= step + 5'd1;
                divided   <= step == 5'(QUOTIENT_WIDTH - 1);
            end
        end
    end

    // Scale every weight and the offset by the quotient, DIGIT quotient bits
    // a cycle from the least significant end. The accumulator starts at half
    // of the final step of 2^16 and drops DIGIT bits after each step but the
    // last, and the rest of the 16 bits go at the end. Each drop floors
    // exactly, so the result is the rounded product over 2^16.
    localparam int DIGITS      = (QUOTIENT_WIDTH + DIGIT - 1) / DIGIT;
    localparam int FINAL_SHIFT = 16 - DIGIT * (DIGITS - 1);
    localparam int ACCUMULATOR = WEIGHT_WIDTH + DIGIT + 2;

    if (FINAL_SHIFT < 0) begin : digit_check
        $error("DIGIT splits the quotient into more than 16 dropped bits");
    end

    logic signed [WEIGHT_WIDTH-1:0] scale_value;
    logic [DIGITS*DIGIT-1:0]        padded;
    logic [DIGIT-1:0]               digit;
    logic [$clog2(DIGITS+1)-1:0]    digit_index;
    logic signed [ACCUMULATOR-1:0]  accumulator;
    logic signed [ACCUMULATOR-1:0]  step_sum;
    logic                           last_digit;
    logic signed [WEIGHT_WIDTH-1:0] scaled;

    assign scaling     = phase == SCALE && divided;
    assign scale_value = scale_index == 15 ? offset : weight;
    assign padded      = (DIGITS*DIGIT)'(quotient);
    assign digit       = padded[digit_index*DIGIT +: DIGIT];
    assign last_digit  = digit_index == DIGITS - 1;
    assign step_sum    = accumulator + ACCUMULATOR'(scale_value) * $signed({1'b0, digit});
    assign scaled      = saturate(WIDE_WIDTH'(step_sum >>> FINAL_SHIFT));
    assign scale_write = scaling && last_digit;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            digit_index <= '0;
            accumulator <= ACCUMULATOR'(1 <<< 15);
        end else if (scaling) begin
            digit_index <= last_digit ? '0 : digit_index + 1'b1;
            accumulator <= last_digit ? ACCUMULATOR'(1 <<< 15) : step_sum >>> DIGIT;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            scale_index <= 4'd1;
            calibrated  <= 1'b0;
        end else if (scale_write) begin
            scale_index <= scale_index + 4'd1;
            if (scale_index == 15) calibrated <= 1'b1;
        end
    end

    // Write the measured and the scaled weights
    always_comb begin
        write_enable = 1'b0;
        write_index  = weight_index;
        write_value  = measured;
        if (commit && weight_done) begin
            write_enable = 1'b1;
        end else if (scale_write) begin
            write_enable = scale_index != 15;
            write_index  = scale_index;
            write_value  = scaled;
        end
    end

endmodule
