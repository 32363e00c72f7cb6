// Ovela 16-bit counter

// Synchronous up-counter with clear and count enable. The incrementer is left
// to synthesis, so it maps onto kit cells; the sixteen flip-flops are placed
// by name, LOW on the bits below SPLIT and HIGH from SPLIT up.
module ovela_counter #(
    parameter LOW = "saff",
    parameter HIGH = "saff",
    parameter integer SPLIT = 8
) (
    input clk,
    input clear,
    input enable,
    output [15:0] count
);

    wire [15:0] q;
    wire [15:0] d;

    // next count
    assign d = clear ? 16'd0 : enable ? q + 16'd1 : q;
    assign count = q;

    // flip-flops by name
    genvar i;
    generate
        for (i = 0; i < 16; i = i + 1) begin : bits
            if ((i < SPLIT ? LOW : HIGH) == "saff") begin : saff
                ovela_saff_1 flop (.Q(q[i]), .Q_N(), .CLK(clk), .D(d[i]));
            end else if ((i < SPLIT ? LOW : HIGH) == "ddsaff") begin : ddsaff
                ovela_ddsaff_1 flop (.Q(q[i]), .Q_N(), .CLK(clk), .D(d[i]));
            end else if ((i < SPLIT ? LOW : HIGH) == "kit") begin : kit
                sg13g2_dfrbp_1 flop (.Q(q[i]), .Q_N(), .CLK(clk), .D(d[i]), .RESET_B(1'b1));
            end else begin : unknown
                // an unknown name stops elaboration on a module that does not exist
                ovela_counter_has_no_such_flip_flop flop ();
            end
        end
    endgenerate

endmodule

// All-SAFF build
module counter_saff (input clk, input clear, input enable, output [15:0] count);
    ovela_counter #(.LOW("saff"), .HIGH("saff")) counter (.clk(clk), .clear(clear), .enable(enable), .count(count));
endmodule

// Kit flip-flop build
module counter_kit (input clk, input clear, input enable, output [15:0] count);
    ovela_counter #(.LOW("kit"), .HIGH("kit")) counter (.clk(clk), .clear(clear), .enable(enable), .count(count));
endmodule

// SAFF below bit 8, DD-SAFF from bit 8 up
module counter_dd (input clk, input clear, input enable, output [15:0] count);
    ovela_counter #(.LOW("saff"), .HIGH("ddsaff"), .SPLIT(8)) counter (.clk(clk), .clear(clear), .enable(enable), .count(count));
endmodule

// Every build in one block, each on its own clock
module counter_bank (
    input clk_saff,
    input clk_kit,
    input clk_dd,
    input clear,
    input enable,
    output [15:0] count_saff,
    output [15:0] count_kit,
    output [15:0] count_dd
);
    counter_saff saff (.clk(clk_saff), .clear(clear), .enable(enable), .count(count_saff));
    counter_kit kit (.clk(clk_kit), .clear(clear), .enable(enable), .count(count_kit));
    counter_dd dd (.clk(clk_dd), .clear(clear), .enable(enable), .count(count_dd));
endmodule
