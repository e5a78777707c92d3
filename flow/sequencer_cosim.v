// HAYROT sequencer, routed netlist for d_cosim

`timescale 1ns/1ps

// Ports in the RTL's order, which the bridges follow
module sequencer_cosim (
    input  wire clk,
    input  wire pd,
    input  wire por,
    output wire q1,
    output wire q2,
    output wire q3,
    output wire q4,
    output wire q5,
    output wire qa,
    output wire clamp,
    output wire clampb
);

    sequencer routed (
        .clk(clk),
        .pd(pd),
        .por(por),
        .q1(q1),
        .q2(q2),
        .q3(q3),
        .q4(q4),
        .q5(q5),
        .qa(qa),
        .clamp(clamp),
        .clampb(clampb)
    );

endmodule
