`timescale 1ns / 1ps

module reset_tb;

    localparam int HALF_PERIOD_NS = 25;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic [11:0] phase = 'x;
    logic start = 1'bx;
    logic load = 1'bx;
    logic [4:0] code_in = 'x;
    wire [4:0] trim;
    wire busy;
    wire clipped;

    integer unknown_outputs = 0;

    trim_calc dut (
        .clk(clk), .rst_n(rst_n), .phase(phase), .start(start), .load(load), .code_in(code_in),
        .trim(trim), .busy(busy), .clipped(clipped)
    );

    // input patterns: 0 x, 1 z, 2 zeros, 3 ones, 4 alternating
    task automatic drive(input integer pattern);
        case (pattern)
            0: begin phase = 'x; start = 1'bx; load = 1'bx; code_in = 'x; end
            1: begin phase = 'z; start = 1'bz; load = 1'bz; code_in = 'z; end
            2: begin phase = '0; start = 1'b0; load = 1'b0; code_in = '0; end
            3: begin phase = '1; start = 1'b1; load = 1'b1; code_in = '1; end
            default: begin phase = 12'ha5a; start = 1'b1; load = 1'b0; code_in = 5'h15; end
        endcase
    endtask

    task automatic cycles(input integer count);
        repeat (count) begin
            #HALF_PERIOD_NS clk = 1'b1;
            #HALF_PERIOD_NS clk = 1'b0;
        end
    endtask

    task automatic stage(input string name);
        integer count;
        count = 0;
        for (int i = 0; i < 5; i++)
            if (trim[i] === 1'bx || trim[i] === 1'bz) count = count + 1;
        if (busy === 1'bx || busy === 1'bz) count = count + 1;
        if (clipped === 1'bx || clipped === 1'bz) count = count + 1;
        unknown_outputs = unknown_outputs + count;
        $display("stage %0s: unknown %0d trim %b busy %b clipped %b", name, count, trim, busy, clipped);
    endtask

    string names[5] = '{"x", "z", "zeros", "ones", "alternating"};

    initial begin
        // power-up: rst_n falls from x while the clock is still unknown
        #10 rst_n = 1'b0;
        #10 stage("power_up");

        for (int pattern = 0; pattern < 5; pattern++) begin
            // asserted between clock edges, with no edge before the look
            clk = 1'b0;
            rst_n = 1'b1;
            drive(2);
            cycles(2);
            #10 drive(pattern);
            #5 rst_n = 1'b0;
            #5 stage({names[pattern], "_no_clock"});

            cycles(3);
            stage({names[pattern], "_clocked"});

            // released on the falling edge with start and load low, other inputs left as they are
            start = 1'b0;
            load = 1'b0;
            rst_n = 1'b1;
            cycles(4);
            stage({names[pattern], "_released"});
        end

        // reset in the middle of a search, with the inputs going unknown at the same time
        drive(2);
        cycles(1);
        phase = 12'sd200;
        start = 1'b1;
        cycles(1);
        start = 1'b0;
        cycles(2);
        #10 drive(0);
        rst_n = 1'b0;
        #5 stage("during_search");
        cycles(2);
        drive(2);
        rst_n = 1'b1;
        cycles(8);
        stage("after_search");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test finished");
        $finish(0);
    end

endmodule
