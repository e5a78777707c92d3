// Sequencer reset test

`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam real PERIOD = 15.625;
    localparam int OUTPUTS = 8;
    localparam int RUN_EDGES = 24;

    typedef logic [OUTPUTS-1:0] outputs_t;

    // Two copies start from Icarus's unknown state at time zero
    logic clk = 1'b0;
    logic pd_pulsed = 1'b0;
    logic por_pulsed = 1'b0;
    outputs_t by_pd;
    outputs_t by_por;

    sequencer dut_pd (
        .clk(clk), .pd(pd_pulsed), .por(1'b0),
        .q1(by_pd[7]), .q2(by_pd[6]), .q3(by_pd[5]), .q4(by_pd[4]), .q5(by_pd[3]),
        .qa(by_pd[2]), .clamp(by_pd[1]), .clampb(by_pd[0])
    );

    sequencer dut_por (
        .clk(clk), .pd(1'b0), .por(por_pulsed),
        .q1(by_por[7]), .q2(by_por[6]), .q3(by_por[5]), .q4(by_por[4]), .q5(by_por[3]),
        .qa(by_por[2]), .clamp(by_por[1]), .clampb(by_por[0])
    );

    string names[OUTPUTS] = '{"q1", "q2", "q3", "q4", "q5", "qa", "clamp", "clampb"};
    bit reset_seen_pd = 1'b0;
    bit reset_seen_por = 1'b0;
    outputs_t unknown_pd = '0;
    outputs_t unknown_por = '0;
    int samples = 0;

    always #(PERIOD / 2) clk = ~clk;

    // Record each output that is unknown after its reset
    task automatic sample(string test, outputs_t values, inout outputs_t unknown);
        samples++;
        for (int bit_index = OUTPUTS - 1; bit_index >= 0; bit_index--) begin
            if ($isunknown(values[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("UNKNOWN at %0.3f ns, %s: %s is %b after reset",
                         $realtime, test, names[OUTPUTS - 1 - bit_index], values[bit_index]);
            end
        end
    endtask

    // Sample both copies a quarter period after each edge
    always @(clk) begin
        #(PERIOD / 4);
        if (reset_seen_pd)
            sample("PD pulsed", by_pd, unknown_pd);
        if (reset_seen_por)
            sample("POR pulsed with PD low", by_por, unknown_por);
    end

    // Sample at once on the clear, before any clock edge
    always @(posedge pd_pulsed) begin
        reset_seen_pd = 1'b1;
        #1 sample("PD pulsed, during the pulse", by_pd, unknown_pd);
    end

    always @(posedge por_pulsed) begin
        reset_seen_por = 1'b1;
        #1 sample("POR pulsed with PD low, during the pulse", by_por, unknown_por);
    end

    initial begin
        // Both copies run unreset for a few edges
        #(4 * PERIOD + 3.0);
        $display("before reset: PD copy %b, POR copy %b", by_pd, by_por);

        // PD pulse of three periods, POR pulse of one, neither on a clock edge
        $display("PD pulse and power-on reset pulse");
        pd_pulsed = 1'b1;
        #(1.3 * PERIOD) por_pulsed = 1'b1;
        #(1.1 * PERIOD) por_pulsed = 1'b0;
        #(0.7 * PERIOD) pd_pulsed = 1'b0;

        // Run both through the release and several turns of the ring
        #(RUN_EDGES * PERIOD);
        $display("after release: PD copy %b, POR copy %b", by_pd, by_por);

        $display("SUMMARY samples %0d unknown_outputs %0d", samples,
                 $countones(unknown_pd) + $countones(unknown_por));
        $finish;
    end

endmodule
