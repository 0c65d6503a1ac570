// Conversion sequencer

module conversion_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        standby,
    input  logic        decision,
    input  logic        calibrated,

    // calibration progress, now and after the pending conversion
    input  logic        commit,
    input  logic [1:0]  phase,
    input  logic [3:0]  weight_index,
    input  logic        forced_minus,
    input  logic [1:0]  next_phase,
    input  logic [3:0]  next_weight_index,
    input  logic        next_forced_minus,

    output logic [16:0] control,
    output logic        clear,
    output logic        accumulate,
    output logic        normal_end,
    output logic        calibration_end,
    output logic        normal,
    output logic [3:0]  index
);

    localparam logic [1:0] WEIGHTS = 2'd0;
    localparam logic [1:0] OFFSET  = 2'd1;

    localparam logic [1:0] NORMAL = 2'd0;
    localparam logic [1:0] WEIGHT = 2'd1;
    localparam logic [1:0] ZERO   = 2'd2;

    // Bank settings, bits top_vcm top_sum input cs_out cf_out dac_pos dac_neg from bit 0
    localparam logic [6:0] SAMPLE_INPUT  = 7'b0000101;
    localparam logic [6:0] SAMPLE_OUTPUT = 7'b0011001;
    localparam logic [6:0] HOLD          = 7'b0011010;
    localparam logic [6:0] AMPLIFY       = 7'b0010010;
    localparam logic [6:0] DAC_POS       = 7'b0100000;
    localparam logic [6:0] DAC_NEG       = 7'b1000000;

    localparam logic [16:0] IDLE = {3'b001, SAMPLE_OUTPUT, SAMPLE_OUTPUT};

    // Build the configuration of one cycle
    function automatic logic [16:0] configuration(input logic [3:0] cycle,
                                                  input logic swap,
                                                  input logic select_vin,
                                                  input logic d);
        logic [6:0] first, other, amplify;
        logic       ota_reset, vin, vcm;
        amplify   = AMPLIFY | (d ? DAC_POS : DAC_NEG);
        ota_reset = 1'b0;
        vin       = 1'b0;
        vcm       = 1'b0;
        if (cycle == 0) begin
            first     = SAMPLE_INPUT;
            other     = SAMPLE_OUTPUT;
            ota_reset = 1'b1;
            vin       = select_vin;
            vcm       = ~select_vin;
        end else if (cycle == 1) begin
            first = HOLD;
            other = SAMPLE_OUTPUT;
        end else if (!cycle[0]) begin
            first = amplify;
            other = SAMPLE_OUTPUT;
        end else begin
            first = SAMPLE_OUTPUT;
            other = amplify;
        end
        configuration = swap ? {vcm, vin, ota_reset, first, other}
                             : {vcm, vin, ota_reset, other, first};
    endfunction

    logic       running;
    logic [3:0] cycle;
    logic [1:0] kind;
    logic       swap;
    logic       minus;
    logic       last;

    assign normal          = kind == NORMAL;
    assign last            = running && index == (normal ? 4'd11 : 4'd14);
    assign clear           = running && cycle == 0;
    assign accumulate      = running && (kind == WEIGHT ? cycle >= 2 : cycle >= 1);
    assign normal_end      = last && normal;
    assign calibration_end = last && !normal;

    // Choose the next conversion
    logic       start;
    logic [1:0] start_kind;
    logic [3:0] start_weight;
    logic       start_minus;
    logic [1:0] start_phase;

    // The progress of a conversion that ended at this edge, or at the
    // edge before, is not yet committed, so take its prediction.
    logic pending;

    assign pending = last || commit;

    always_comb begin
        start_phase  = pending ? next_phase        : phase;
        start_weight = pending ? next_weight_index : weight_index;
        start_minus  = pending ? next_forced_minus : forced_minus;
        start        = 1'b1;
        if (calibrated)                 start_kind = NORMAL;
        else if (start_phase == WEIGHTS) start_kind = WEIGHT;
        else if (start_phase == OFFSET)  start_kind = ZERO;
        else begin
            start_kind = NORMAL;
            start      = 1'b0;
        end
    end

    // Step through the cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            cycle   <= '0;
            kind    <= NORMAL;
            swap    <= 1'b0;
            minus   <= 1'b0;
            index   <= '0;
            control <= IDLE;
        end else if (standby) begin
            running <= 1'b0;
            control <= IDLE;
        end else if (!running || last) begin
            running <= start;
            cycle   <= '0;
            kind    <= start_kind;
            swap    <= start_kind == WEIGHT && !start_weight[0];
            minus   <= start_minus;
            index   <= start_kind == WEIGHT ? start_weight - 4'd1 : 4'd0;
            control <= start ? configuration(4'd0, start_kind == WEIGHT && !start_weight[0],
                                             start_kind == NORMAL, 1'b0)
                             : IDLE;
        end else begin
            cycle   <= cycle + 4'd1;
            index   <= index + 4'd1;
            // The amplifying bank takes the comparator straight from the
            // pin, except for the forced decision of a weight measurement.
            control <= configuration(cycle + 4'd1, swap, normal,
                                     kind == WEIGHT && cycle == 1 ? ~minus : decision);
        end
    end

endmodule
