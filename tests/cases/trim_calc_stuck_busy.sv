// trim_calc stand-in whose busy never falls, for the wrapper's time-out test
module trim_calc (input logic clk, input logic rst_n, input logic [11:0] phase,
                  input logic start, input logic load, input logic [4:0] code_in,
                  output logic [4:0] trim, output logic busy, output logic clipped);
    assign trim = 5'd13;
    assign clipped = 1'b0;
    always_ff @(posedge clk) if (start) busy <= 1'b1; else if (!rst_n) busy <= 1'b0;
endmodule
