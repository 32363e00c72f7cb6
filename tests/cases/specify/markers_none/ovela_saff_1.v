// Test model for char/specify.tcl

`timescale 1ns/1ps
`celldefine
module ovela_saff_1 (Q, Q_N, CLK, D);

    output Q, Q_N;
    input CLK, D;
    reg notifier;
    reg state;

    always @(posedge CLK)
        state <= D;

    buf (Q, state);
    not (Q_N, state);


endmodule
`endcelldefine
