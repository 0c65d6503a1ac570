// Stage weight register

module weight_register #(
    parameter int WIDTH = 19
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic [3:0]              read_index,
    output logic signed [WIDTH-1:0] read_value,
    input  logic                    write_enable,
    input  logic [3:0]              write_index,
    input  logic signed [WIDTH-1:0] write_value
);

    // Nominal weights in 1/256 LSB, already normalised to 529.07 LSB
    function automatic logic signed [WIDTH-1:0] nominal(input int k);
        case (k)
            1:       nominal = 65213;
            2:       nominal = 33814;
            3:       nominal = 17533;
            4:       nominal = 9091;
            5:       nominal = 4714;
            6:       nominal = 2444;
            7:       nominal = 1267;
            8:       nominal = 657;
            9:       nominal = 341;
            10:      nominal = 177;
            11:      nominal = 92;
            12:      nominal = 48;
            13:      nominal = 25;
            default: nominal = 13;
        endcase
    endfunction

    logic signed [WIDTH-1:0] weight [1:14];

    // Store one weight per register
    for (genvar k = 1; k <= 14; k++) begin : slot
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                weight[k] <= nominal(k);
            else if (write_enable && write_index == k)
                weight[k] <= write_value;
        end
    end

    // Read one weight
    always_comb begin
        read_value = '0;
        for (int k = 1; k <= 14; k++)
            if (read_index == 4'(k)) read_value = weight[k];
    end

endmodule
