`timescale 1ns / 1ps

module trim_rtl_tb;

    localparam int BUSY_LIMIT = 64;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [11:0] phase = '0;
    logic start = 1'b0;
    logic load = 1'b0;
    logic [4:0] code_in = '0;
    wire [4:0] trim;
    wire busy;
    wire clipped;

    trim_calc dut (
        .clk(clk), .rst_n(rst_n), .phase(phase), .start(start), .load(load),
        .code_in(code_in), .trim(trim), .busy(busy), .clipped(clipped)
    );

    // 20 MHz tester clock
    always #25 clk = ~clk;

    reg [8*8-1:0] operation;
    integer value;
    integer cycles;
    integer count;
    integer file;
    reg [8*256-1:0] path;

    task automatic report;
        $display("record trim=%0d clipped=%0d busy=%0d cycles=%0d", trim, clipped, busy, cycles);
    endtask

    initial begin
        if (!$value$plusargs("operations=%s", path)) begin
            $display("error: no +operations file given");
            $finish(0);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %0s", path);
            $finish(0);
        end

        // inputs change on the falling edge, away from the sampling edge
        @(negedge clk);
        forever begin
            count = $fscanf(file, "%s %d\n", operation, value);
            if (count != 2) begin
                if (!$feof(file)) $display("error: unreadable operation");
                $display("done");
                $finish(0);
            end
            cycles = 0;

            if (operation == "reset") begin
                rst_n = 1'b0;
                repeat (2) @(negedge clk);
                rst_n = 1'b1;
                @(negedge clk);
                report();
            end else if (operation == "start") begin
                phase = value[11:0];
                start = 1'b1;
                @(negedge clk);
                start = 1'b0;
                while (busy === 1'b1 && cycles < BUSY_LIMIT) begin
                    @(negedge clk);
                    cycles = cycles + 1;
                end
                if (busy !== 1'b0) $display("error: busy did not fall within %0d cycles", BUSY_LIMIT);
                report();
            end else if (operation == "load") begin
                code_in = value[4:0];
                load = 1'b1;
                @(negedge clk);
                load = 1'b0;
                @(negedge clk);
                report();
            end else if (operation == "read") begin
                report();
            end else begin
                $display("error: unknown operation %0s", operation);
                $finish(0);
            end
        end
    end

endmodule
