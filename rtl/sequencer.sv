// HAYROT sequencer

`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic pd,
    input  logic por,
    output logic q1,
    output logic q2,
    output logic q3,
    output logic q4,
    output logic q5,
    output logic qa,
    output logic clamp,
    output logic clampb
);

    logic clear;
    logic release_sync;
    logic ring_empty;

    assign clear = pd | por;

    // Release synchroniser
    // It samples a constant high and its output is the reset of every other
    // flip-flop, so they all leave reset on the same edge.
    always_ff @(posedge clk or posedge clear) begin
        if (clear)
            release_sync <= 1'b0;
        else
            release_sync <= 1'b1;
    end

    // One-hot ring with self-correction
    // Stage 1 takes the NOR of stages 1 to 4, so any illegal state returns
    // to one-hot within five clocks. It loads state 1 on the second edge.
    always_ff @(posedge clk or negedge release_sync) begin
        if (!release_sync) begin
            q1 <= 1'b0;
            q2 <= 1'b0;
            q3 <= 1'b0;
            q4 <= 1'b0;
            q5 <= 1'b0;
        end else begin
            q1 <= ~(q1 | q2 | q3 | q4);
            q2 <= q1;
            q3 <= q2;
            q4 <= q3;
            q5 <= q4;
        end
    end

    // Divide by two
    // QA is cleared while the ring is empty and toggles from the third edge on.
    assign ring_empty = ~(q1 | q2 | q3 | q4 | q5);

    always_ff @(posedge clk or negedge release_sync) begin
        if (!release_sync)
            qa <= 1'b0;
        else
            qa <= ~(qa | ring_empty);
    end

    // Clamp release
    // CLAMPB rises on the first edge that samples QA high and holds until
    // the next power-down.
    always_ff @(posedge clk or negedge release_sync) begin
        if (!release_sync)
            clampb <= 1'b0;
        else if (qa)
            clampb <= 1'b1;
    end

    assign clamp = ~clampb;

endmodule
