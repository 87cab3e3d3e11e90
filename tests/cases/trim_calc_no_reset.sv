// trim_calc stand-in with an unreset register, for the wrapper's unknown-output test
module trim_calc (input logic clk, input logic rst_n, input logic [11:0] phase,
                  input logic start, input logic load, input logic [4:0] code_in,
                  output logic [4:0] trim, output logic busy, output logic clipped);
    assign busy = 1'b0;
    assign clipped = 1'b0;
    always_ff @(posedge clk) if (load) trim <= code_in;
endmodule
