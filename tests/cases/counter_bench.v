`timescale 1ns/1ps

module counter_bench;
    reg clk = 0;
    reg rst_n = 0;
    reg en = 0;
    wire [7:0] q;
    integer errors = 0;
    integer cycle;
    reg [7:0] expected;

    counter dut (.clk(clk), .rst_n(rst_n), .en(en), .q(q));

    always #5 clk = ~clk;

    task check;
        begin
            if (q !== expected) begin
                errors = errors + 1;
                $display("mismatch: q %b, expected %b at %0t", q, expected, $time);
            end
        end
    endtask

    initial begin
        expected = 0;
        #12 check;

        // count through a wrap
        rst_n = 1;
        en = 1;
        for (cycle = 0; cycle < 300; cycle = cycle + 1) begin
            @(posedge clk);
            expected = expected + 1;
            #2 check;
        end

        // hold
        en = 0;
        repeat (5) begin
            @(posedge clk);
            #2 check;
        end

        // asynchronous reset between edges
        #1 rst_n = 0;
        expected = 0;
        #1 check;
        $display("errors %0d", errors);
        $finish;
    end
endmodule
