// neeradix logic top

module neeradix_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [1:0]  cal_avg,
    input  logic        decision,
    output logic [16:0] control,
    output logic        pd_analog,
    output logic        cmfb_reset,
    output logic [9:0]  code,
    output logic        valid,
    output logic        calibrated
);

    localparam int WEIGHT_WIDTH = 19;
    localparam int SUM_WIDTH    = 21;

    logic        standby;
    logic        commit;
    logic [1:0]  phase, next_phase;
    logic [3:0]  weight_index, next_weight_index;
    logic        forced_minus, next_forced_minus;
    logic        clear, accumulate, normal, normal_end, calibration_end;
    logic [3:0]  index;
    logic        scaling;
    logic [3:0]  scale_index;
    logic        write_enable;
    logic [3:0]  write_index;
    logic signed [WEIGHT_WIDTH-1:0] write_value;
    logic signed [WEIGHT_WIDTH-1:0] weight;
    logic signed [WEIGHT_WIDTH-1:0] offset;
    logic signed [SUM_WIDTH-1:0]    partial;

    power_control power (
        .clk,
        .rst_n,
        .pd,
        .pd_analog,
        .cmfb_reset,
        .standby
    );

    conversion_sequencer sequencer (
        .clk,
        .rst_n,
        .standby,
        .decision,
        .calibrated,
        .commit,
        .phase,
        .weight_index,
        .forced_minus,
        .next_phase,
        .next_weight_index,
        .next_forced_minus,
        .control,
        .clear,
        .accumulate,
        .normal_end,
        .calibration_end,
        .normal,
        .index
    );

    // The scaling pass runs only while the sequencer is idle
    weight_register #(.WIDTH(WEIGHT_WIDTH)) weights (
        .clk,
        .rst_n,
        .read_index   (scaling ? scale_index : index),
        .read_value   (weight),
        .write_enable,
        .write_index,
        .write_value
    );

    reconstruction #(.WEIGHT_WIDTH(WEIGHT_WIDTH), .SUM_WIDTH(SUM_WIDTH)) reconstruct (
        .clk,
        .rst_n,
        .decision,
        .standby,
        .clear,
        .accumulate,
        .normal,
        .normal_end,
        .weight,
        .offset,
        .partial,
        .code,
        .valid
    );

    weight_calibration #(.WEIGHT_WIDTH(WEIGHT_WIDTH), .SUM_WIDTH(SUM_WIDTH)) calibration (
        .clk,
        .rst_n,
        .cal_avg,
        .standby,
        .calibration_end,
        .partial,
        .commit,
        .phase,
        .weight_index,
        .forced_minus,
        .next_phase,
        .next_weight_index,
        .next_forced_minus,
        .scaling,
        .scale_index,
        .weight,
        .write_enable,
        .write_index,
        .write_value,
        .offset,
        .calibrated
    );

endmodule
