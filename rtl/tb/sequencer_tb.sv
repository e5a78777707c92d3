// Sequencer self-checking testbench

`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD = 15.625;
    localparam real SETTLE = 1.0;
    localparam int RECOVERY_EDGES = 5;
    localparam int LEGAL_EDGES = 10;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic por = 1'b0;
    logic q1, q2, q3, q4, q5, qa, clamp, clampb;

    sequencer dut (.*);

    int checks = 0;
    int failures = 0;

    // Reference model state
    // The model counts rising edges since PD and POR were both low. Every
    // output follows from that count alone.
    bit held = 1'b1;
    int edges = 0;
    int seen[1:5];

    function automatic int expected_phase(int count);
        return (count < 2) ? 0 : (count - 2) % 5 + 1;
    endfunction

    function automatic logic expected_qa(int count);
        return count >= 3 && count % 2 == 1;
    endfunction

    function automatic logic expected_clampb(int count);
        return count >= 4;
    endfunction

    // Ring as {q1, q2, q3, q4, q5}, with state 1 in the top bit
    function automatic logic [4:0] ring_of_phase(int phase);
        return (phase == 0) ? 5'b00000 : 5'b10000 >> (phase - 1);
    endfunction

    function automatic logic [4:0] rotated(logic [4:0] ring);
        return {ring[0], ring[4:1]};
    endfunction

    function automatic bit one_hot(logic [4:0] ring);
        return !$isunknown(ring) && $countones(ring) == 1;
    endfunction

    function automatic logic [4:0] ring();
        return {q1, q2, q3, q4, q5};
    endfunction

    // Record one check
    task automatic judge(bit passed, string label, string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL at %0.3f ns, %s: %s", $realtime, label, detail);
        end
    endtask

    // Compare every output with the model
    task automatic check_model(string label);
        logic [7:0] actual;
        logic [7:0] expected;
        int phase;
        phase = held ? 0 : expected_phase(edges);
        actual = {ring(), qa, clamp, clampb};
        expected = {ring_of_phase(phase), held ? 1'b0 : expected_qa(edges),
                    held ? 1'b1 : !expected_clampb(edges), held ? 1'b0 : expected_clampb(edges)};
        judge(actual === expected, label,
              $sformatf("ring %b qa %b clamp %b clampb %b, expected ring %b qa %b clamp %b clampb %b",
                        actual[7:3], actual[2], actual[1], actual[0],
                        expected[7:3], expected[2], expected[1], expected[0]));
        if (phase != 0 && actual === expected)
            seen[phase]++;
    endtask

    // One clock cycle from mid-low to mid-low
    // Inputs change only at mid-low, away from both clock edges.
    task automatic tick();
        #(PERIOD / 4) clk = 1'b1;
        if (!held)
            edges++;
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 4);
    endtask

    // Gated clock, as the clock generator stops CLKG in power-down
    task automatic idle(int cycles);
        #(PERIOD * cycles);
    endtask

    task automatic set_inputs(logic pd_level, logic por_level, string label);
        pd = pd_level;
        por = por_level;
        if (pd || por) begin
            held = 1'b1;
            edges = 0;
        end else begin
            held = 1'b0;
        end
        #(SETTLE) check_model(label);
    endtask

    task automatic run_checked(int count, string label);
        repeat (count) begin
            tick();
            check_model(held ? {label, ", edge in reset"} : $sformatf("%s, edge %0d after release", label, edges));
        end
    endtask

    // Release and run to a given edge
    task automatic release_to(int count, string label);
        set_inputs(1'b0, 1'b0, {label, ", release"});
        run_checked(count, label);
    endtask

    // Power-down from the current state
    task automatic power_down(bit clock_running, string label);
        set_inputs(1'b1, 1'b0, {label, ", PD rises"});
        repeat (3) begin
            if (clock_running)
                tick();
            else
                idle(1);
            check_model({label, ", held in power-down"});
        end
    endtask

    // Inject a ring state and QA value, then judge the recovery
    task automatic recover_from(logic [4:0] injected, logic injected_qa);
        string label;
        logic [4:0] previous_ring;
        logic previous_qa;
        int recovered_at;
        label = $sformatf("recovery from ring %b qa %b", injected, injected_qa);

        // Overwrite the flip-flops between edges
        // Each keeps the written value until its next clock edge.
        {dut.q1, dut.q2, dut.q3, dut.q4, dut.q5} = injected;
        dut.qa = injected_qa;
        #(SETTLE);
        judge({ring(), qa} === {injected, injected_qa}, label,
              $sformatf("injection read back ring %b qa %b", ring(), qa));

        // One-hot within five edges
        recovered_at = 0;
        for (int edge_count = 1; edge_count <= RECOVERY_EDGES; edge_count++) begin
            tick();
            if (recovered_at == 0 && one_hot(ring()))
                recovered_at = edge_count;
        end
        judge(one_hot(ring()), label,
              $sformatf("ring %b after %0d edges, expected one hot", ring(), RECOVERY_EDGES));

        // Legal sequence from then on
        for (int edge_count = 1; edge_count <= LEGAL_EDGES; edge_count++) begin
            previous_ring = ring();
            previous_qa = qa;
            tick();
            judge(ring() === rotated(previous_ring) && !$isunknown(qa) && qa === !previous_qa
                      && clampb === 1'b1 && clamp === 1'b0,
                  label,
                  $sformatf("edge %0d after recovery: ring %b qa %b clamp %b clampb %b after ring %b qa %b",
                            edge_count, ring(), qa, clamp, clampb, previous_ring, previous_qa));
        end
        if (recovered_at != 0)
            $display("recovered from ring %b qa %b on edge %0d", injected, injected_qa, recovered_at);
    endtask

    initial begin
        int illegal_states;

        // Power-on with PD and POR high and the clock running
        // Both rise after time zero, because a level set by a declaration
        // makes no edge for the asynchronous clear.
        $display("power-on and first release");
        #(SETTLE) set_inputs(1'b1, 1'b1, "PD and POR rise at power-on");
        run_checked(3, "PD and POR high");
        set_inputs(1'b1, 1'b0, "POR falls, PD high");
        run_checked(3, "PD high");
        release_to(3 * 5 + 2, "first release");

        // Every state seen in order
        for (int phase = 1; phase <= 5; phase++)
            judge(seen[phase] >= 3, "ring coverage",
                  $sformatf("state %0d matched %0d times in three turns", phase, seen[phase]));

        // Power-down from every ring state and QA value
        // Edges 0 and 1 fall before state 1, and edges 2 to 11 give every
        // pair of ring state and QA value.
        $display("power-down from every state, clock running and gated");
        power_down(1'b1, "power-down after three turns");
        for (int stop_edge = 0; stop_edge < 12; stop_edge++) begin
            for (int gated = 0; gated < 2; gated++) begin
                string label;
                label = $sformatf("power-down at edge %0d, clock %s", stop_edge, gated ? "gated" : "running");
                release_to(stop_edge, label);
                power_down(!gated, label);
            end
        end
        release_to(2 * 5 + 2, "release after the last power-down");

        // Power-on reset with PD low
        $display("power-on reset with PD low");
        set_inputs(1'b0, 1'b1, "POR rises, PD low");
        run_checked(2, "POR high");
        release_to(2 * 5 + 2, "release by POR");

        // Every illegal ring state with QA both ways
        $display("recovery from every illegal ring state");
        illegal_states = 0;
        for (int value = 0; value < 32; value++) begin
            logic [4:0] injected;
            injected = value;
            if ($countones(injected) != 1) begin
                recover_from(injected, 1'b0);
                recover_from(injected, 1'b1);
                illegal_states += 2;
            end
        end
        judge(illegal_states == 54, "illegal-state coverage",
              $sformatf("%0d ring and QA states injected, expected 54", illegal_states));

        // Power-down still works after recovery
        power_down(1'b1, "power-down after recovery");
        release_to(2 * 5 + 2, "release after recovery");

        $display("SUMMARY checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
