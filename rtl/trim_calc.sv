module trim_calc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] phase,
    input  logic        start,
    input  logic        load,
    input  logic [4:0]  code_in,
    output logic [4:0]  trim,
    output logic        busy,
    output logic        clipped
);

    localparam logic [4:0] RESET_CODE = 5'd13;

    `include "trim_thresholds.svh"

    logic signed [11:0] held_phase;
    logic [4:0] estimate;
    logic [4:0] probe;
    logic [4:0] candidate;
    logic [4:0] next_estimate;
    logic out_of_range;

    // binary search, one code bit a cycle from the msb
    assign candidate = estimate | probe;
    assign next_estimate = (held_phase > code_threshold(candidate)) ? candidate : estimate;
    assign out_of_range = (held_phase <= code_threshold(5'd0)) || (held_phase > RANGE_HIGH);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= RESET_CODE;
            busy <= 1'b0;
            clipped <= 1'b0;
            held_phase <= '0;
            estimate <= '0;
            probe <= '0;
        end else if (busy) begin
            estimate <= next_estimate;
            probe <= probe >> 1;
            if (probe[0]) begin
                trim <= next_estimate;
                clipped <= out_of_range;
                busy <= 1'b0;
            end
        end else if (load) begin
            // the host must repeat this load after every reset, because reset returns trim to 13
            trim <= code_in;
            clipped <= 1'b0;
        end else if (start) begin
            held_phase <= phase;
            estimate <= '0;
            probe <= 5'b10000;
            busy <= 1'b1;
        end
    end

endmodule
