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
    wire [15:0] count_kit;
    wire [15:0] count_dd;
    counter_bank dut (.clk_saff(clk), .clk_kit(clk), .clk_dd(clk), .clear(clear), .enable(enable),
        .count_saff(count), .count_kit(count_kit), .count_dd(count_dd));
`else
    `COUNTER dut (.clk(clk), .clear(clear), .enable(enable), .count(count));
`endif

    always #5 clk = ~clk;

    // Report one wrong count
    task compare;
        input [8*8-1:0] name;
        input [15:0] value;
        begin
            if (value !== expected) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("counter_tb: edge %0d: %0s count %h, expected %h", edges, name, value, expected);
            end
        end
    endtask

    // Compare in the middle of the low phase, after every rising edge
    task check;
        begin
            @(negedge clk);
            edges = edges + 1;
`ifdef BANK
            compare("saff", count);
            compare("kit", count_kit);
            compare("dd", count_dd);
`else
            compare("the", count);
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
    integer high;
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

        // count from 2^k - 2 through the carry into every high bit k
        step(1, 0);
        for (high = 8; high < 16; high = high + 1) begin
            while (expected != (16'd1 << high) - 16'd2) step(0, 1);
            for (k = 0; k < 3; k = k + 1) step(0, 1);
            $display("counter_tb: carry into bit %0d from %h, %0d wrong counts so far", high, (16'd1 << high) - 16'd2, errors);
        end

        // hold at the top, then wrap through zero
        while (expected != 16'hffff) step(0, 1);
        for (k = 0; k < 3; k = k + 1) step(0, 0);
        for (k = 0; k < 3; k = k + 1) step(0, 1);

        if (errors == 0)
            $display("counter_tb: PASS, %0d edges checked", edges);
        else
            $display("counter_tb: FAIL, %0d wrong counts in %0d edges", errors, edges);
        $finish;
    end

endmodule
