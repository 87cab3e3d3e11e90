`timescale 1ns / 1ps

// wafer_run and logic_tally come from benches/logic_tb.sv, which must be compiled alongside
module model_yield_tb;
    import logic_tally::*;

    // WAFERS, FIRST_WAFER and the SHEET (ohm/sq), WIDTH (um) and MIM (ff/um2) of each wafer
    `include "yield_wafers.svh"

    localparam real TIME_LIMIT_NS = 3.0e8;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [WAFERS+1:0] done;

    // 20 mhz tester clock
    always #25 clk = ~clk;

    for (genvar set = 1; set <= 2; set++) begin : known
        real vin;
        logic [4:0] trim;

        wafer_run run (
            .clk(clk), .rst_n(rst_n), .known_set(set), .index(-set), .sheet(260.0), .width_delta(0.0),
            .mim_area(1.5), .vout(0.0), .vin(vin), .trim(trim), .done(done[WAFERS + set - 1])
        );
    end

    for (genvar w = 0; w < WAFERS; w++) begin : wafer
        real supply = 1.2;
        real ground = 0.0;
        real reference = 1.0e-6;
        real vin;
        real vout;
        real vcm;
        logic [4:0] trim;

        biquad_rnm #(
            .RPPD_SCALE(rppd_scale(SHEET[w], WIDTH[w])),
            .BODY_SCALE(body_scale(WIDTH[w])),
            .MIM_SCALE(mim_scale(MIM[w]))
        ) model (
            .vdd(supply), .vss(ground), .ibias(reference), .vin(vin), .vout(vout), .vcm(vcm),
            .mode(3'b001), .trim(trim)
        );

        wafer_run run (
            .clk(clk), .rst_n(rst_n), .known_set(0), .index(FIRST_WAFER + w), .sheet(SHEET[w]),
            .width_delta(WIDTH[w]), .mim_area(MIM[w]), .vout(vout), .vin(vin), .trim(trim), .done(done[w])
        );
    end

    initial begin
        #10;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        wait (&done);
        $display("wafers = %0d", WAFERS);
        $display("failures = %0d", failures);
        $display("yield bench finished");
        $finish;
    end

    initial begin
        #(TIME_LIMIT_NS);
        $display("error: the bench did not finish in %.0f ms of simulated time", TIME_LIMIT_NS / 1.0e6);
        $finish;
    end

endmodule
