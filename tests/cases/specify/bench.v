// Testbench for the flip-flop model

`timescale 1ns/1ps
module bench;

    reg CLK = 0;
    reg D = 0;
    wire Q, Q_N;
    reg [5:0] pattern = 6'b101100;
    integer step;
    integer errors = 0;

    ovela_saff_1 dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D));

    // Compare both outputs with the state expected
    task check;
        input value;
        if (Q !== value || Q_N !== !value) begin
            $display("bench: Q %b and Q_N %b at %0t ps, expected Q %b", Q, Q_N, $time, value);
            errors = errors + 1;
        end
    endtask

    // Clock in the pattern and move D while the clock is high, far from either edge
    initial begin
        for (step = 0; step < 6; step = step + 1) begin
            D = pattern[step];
            #5 CLK = 1;
            #2 check(pattern[step]);
            D = !pattern[step];
            #3 CLK = 0;
            #2 check(pattern[step]);
            #3;
        end
        if (errors == 0)
            $display("bench: pass");
        $finish;
    end

endmodule
