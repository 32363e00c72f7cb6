// Counter gate-level testbench

`timescale 1ns/1ps

module counter_tb;

    reg clk = 1'b0;
    reg clear = 1'b1;
    reg enable = 1'b0;
    wire [15:0] count;
    reg [15:0] expected;
    integer errors = 0;
    integer edges = 0;

`ifdef BANK
    wire [15:0] other;
    counter_bank dut (.clk_saff(clk), .clk_kit(clk), .clear(clear), .enable(enable),
        .count_saff(count), .count_kit(other));
`else
    `COUNTER dut (.clk(clk), .clear(clear), .enable(enable), .count(count));
`endif

    always #5 clk = ~clk;

    // Compare in the middle of the low phase, after every rising edge
    task check;
        begin
            @(negedge clk);
            edges = edges + 1;
            if (count !== expected) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("counter_tb: edge %0d: count %h, expected %h", edges, count, expected);
            end
`ifdef BANK
            if (other !== expected) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("counter_tb: edge %0d: kit count %h, expected %h", edges, other, expected);
            end
`endif
        end
    endtask

    // Apply the inputs for the next edge and the value they should give
    task step;
        input next_clear;
        input next_enable;
        begin
            clear = next_clear;
            enable = next_enable;
            if (next_clear)
                expected = 16'd0;
            else if (next_enable)
                expected = expected + 16'd1;
            check;
        end
    endtask

    integer k;
    initial begin
        expected = 16'd0;
        @(negedge clk);

        // clear from the unknown power-up state
        step(1, 0);
        step(1, 1);

        // hold with the enable low
        for (k = 0; k < 3; k = k + 1) step(0, 0);

        // count through the carries into bits 4, 8 and 12
        for (k = 0; k < 16'h1003; k = k + 1) step(0, 1);

        // hold, count on, then clear in the middle of counting
        for (k = 0; k < 3; k = k + 1) step(0, 0);
        for (k = 0; k < 3; k = k + 1) step(0, 1);
        step(1, 1);
        for (k = 0; k < 20; k = k + 1) step(0, 1);

        // count up to the top and wrap through zero
        step(1, 0);
        for (k = 0; k < 16'hffff + 3; k = k + 1) step(0, 1);

        if (errors == 0)
            $display("counter_tb: PASS, %0d edges checked", edges);
        else
            $display("counter_tb: FAIL, %0d wrong counts in %0d edges", errors, edges);
        $finish;
    end

endmodule
