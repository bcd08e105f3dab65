// Self-checking testbench of the wake-up sequencer around the modulator model.
`timescale 1ns / 1ps

module logic_bench;

    localparam realtime PERIOD = 408.163;
    localparam realtime SETTLE = 5.0;          // after an edge, past the cells' unit delays
    localparam real FULL_SCALE_UA = 6.5;
    localparam real INPUT_FS = 0.4;
    localparam int BIAS_CLOCKS = 3;
    localparam int RESET_CLOCKS = 10;
    localparam int COUNT_CLOCKS = 32;
    localparam int READY_CLOCK = RESET_CLOCKS + COUNT_CLOCKS;
    localparam int ABORT_CLOCK = RESET_CLOCKS + COUNT_CLOCKS / 2;
    localparam int RUN_CLOCKS = 400;
    localparam int HOLD_CLOCKS = 20;
    localparam int TIMEOUT_CLOCKS = 100;
    localparam real ONES_TOLERANCE = 0.02;

    logic clk;
    logic pd;
    logic y;
    logic clk_gated;
    logic bias_en;
    logic int_reset;
    logic ready;
    logic bitstream;
    real input_ua;
    real state1_ua;
    real state2_ua;

    wake_sequencer sequencer (
        .clk      (clk),
        .pd       (pd),
        .y        (y),
        .clk_gated(clk_gated),
        .bias_en  (bias_en),
        .int_reset(int_reset),
        .ready    (ready),
        .bitstream(bitstream)
    );

    si_dsm_model model (
        .clk_gated(clk_gated),
        .bias_en  (bias_en),
        .int_reset(int_reset),
        .input_ua (input_ua),
        .y        (y),
        .state1_ua(state1_ua),
        .state2_ua(state2_ua)
    );

    // CLOCK AND INPUT
    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial input_ua = INPUT_FS * FULL_SCALE_UA;

    // FAILURE COUNT
    int failures = 0;

    task automatic check(input bit passed, input string message);
        if (!passed) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // GATED CLOCK IN POWER-DOWN
    // Every rising edge of clk_gated while pd is high is a failure, counted once per
    // power-down interval. A pulse already running when pd rises ends with clk.
    int gated_edges = 0;
    bit power_down_edge_seen = 0;

    always @(posedge pd) power_down_edge_seen = 0;

    always @(posedge clk_gated) begin
        gated_edges++;
        if (pd !== 1'b0 && !power_down_edge_seen) begin
            power_down_edge_seen = 1;
            check(0, "clk_gated rose in power-down");
        end
    end

    always @(negedge clk) begin
        #(SETTLE);
        if (pd === 1'b1 && clk_gated !== 1'b0 && !power_down_edge_seen) begin
            power_down_edge_seen = 1;
            check(0, $sformatf("clk_gated is %b in power-down after clk fell", clk_gated));
        end
    end

    // POWER-DOWN STATE
    task automatic check_power_down(input string label);
        check(bias_en === 1'b0, $sformatf("%s: bias_en is %b, expected 0", label, bias_en));
        check(int_reset === 1'b1, $sformatf("%s: int_reset is %b, expected 1", label, int_reset));
        check(ready === 1'b0, $sformatf("%s: ready is %b, expected 0", label, ready));
        check(bitstream === 1'b0, $sformatf("%s: bitstream is %b, expected 0", label, bitstream));
    endtask

    // Raise pd a quarter period into the chosen phase of clk, check the outputs at once and
    // the gated clock once clk has fallen, then hold power-down with the clock running.
    task automatic power_down(input string label, input bit clock_high);
        if (clock_high) @(posedge clk);
        else @(negedge clk);
        #(PERIOD / 4);
        pd = 1'b1;
        #(SETTLE);
        check_power_down(label);

        if (clk) @(negedge clk);
        #(SETTLE);
        check(clk_gated === 1'b0, $sformatf("%s: clk_gated is %b after clk fell", label, clk_gated));

        repeat (HOLD_CLOCKS) @(posedge clk);
        #(SETTLE);
        check(clk_gated === 1'b0, $sformatf("%s: clk_gated is %b at the end of power-down", label, clk_gated));
        check_power_down($sformatf("%s, %0d clocks later", label, HOLD_CLOCKS));
    endtask

    // RELEASE AND BIAS
    int release_edges;

    task automatic release_power_down(input string label);
        int clocks;

        @(negedge clk);
        #(PERIOD / 4);
        pd = 1'b0;
        release_edges = gated_edges;

        clocks = 0;
        while (bias_en !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #(SETTLE);
            clocks++;
        end
        check(bias_en === 1'b1 && clocks <= BIAS_CLOCKS,
              $sformatf("%s: bias_en rose %0d clocks after pd fell, at most %0d allowed",
                        label, clocks, BIAS_CLOCKS));
    endtask

    function automatic int gated_clocks();
        return gated_edges - release_edges;
    endfunction

    // RESET AND COUNT
    // A gated clock is numbered from the first after the release. int_reset must fall on
    // gated clock 10 and ready rise on gated clock 42, with exactly 32 clocks between.
    task automatic wake_up(input string label);
        int clocks;
        int reset_clock;
        int ready_clock;
        realtime bitstream_time;

        reset_clock = 0;
        ready_clock = 0;
        bitstream_time = -1.0;
        clocks = 0;
        while (ready_clock == 0 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #(SETTLE);
            clocks++;
            if (reset_clock == 0 && int_reset === 1'b0) reset_clock = gated_clocks();
            if (ready_clock == 0 && ready === 1'b1) ready_clock = gated_clocks();
            if (reset_clock != 0 && int_reset !== 1'b0)
                check(0, $sformatf("%s: int_reset is %b after its release", label, int_reset));
            if (bitstream !== 1'b0 && bitstream_time < 0.0) bitstream_time = $realtime;
        end

        check(reset_clock == RESET_CLOCKS,
              $sformatf("%s: int_reset fell on gated clock %0d, expected %0d",
                        label, reset_clock, RESET_CLOCKS));
        check(ready_clock - reset_clock == COUNT_CLOCKS,
              $sformatf("%s: %0d gated clocks counted between reset and ready, expected %0d",
                        label, ready_clock - reset_clock, COUNT_CLOCKS));
        check(ready_clock == READY_CLOCK,
              $sformatf("%s: ready rose on gated clock %0d, expected %0d",
                        label, ready_clock, READY_CLOCK));
        check(bitstream_time < 0.0,
              $sformatf("%s: bitstream left 0 before ready, first at %0.1f ns", label, bitstream_time));
    endtask

    // RUN AFTER READY
    // y is read in the middle of the low phase, where the model has latched it and the
    // next rising edge has not yet come, and the bitstream must carry it after that edge.
    task automatic run(input string label, input int run_clocks);
        int ones;
        int mismatches;
        int changes;
        int edges_before;
        realtime mismatch_time;
        realtime change_time;
        logic y_latched;
        real ones_fraction;
        real expected_fraction;

        ones = 0;
        mismatches = 0;
        changes = 0;
        mismatch_time = -1.0;
        change_time = -1.0;
        edges_before = gated_edges;
        repeat (run_clocks) begin
            @(negedge clk);
            #(PERIOD / 4);
            y_latched = y;
            @(posedge clk);
            #(SETTLE);
            if (bitstream !== y_latched || $isunknown(y_latched)) begin
                mismatches++;
                if (mismatch_time < 0.0) mismatch_time = $realtime;
            end
            if ((ready !== 1'b1 || int_reset !== 1'b0 || bias_en !== 1'b1) && change_time < 0.0)
                change_time = $realtime;
            if (bitstream === 1'b1) ones++;
        end

        check(mismatches == 0,
              $sformatf("%s: bitstream differed from y on %0d of %0d clocks, first at %0.1f ns",
                        label, mismatches, run_clocks, mismatch_time));
        check(change_time < 0.0,
              $sformatf("%s: ready, int_reset or bias_en left its running level at %0.1f ns",
                        label, change_time));
        check(gated_edges - edges_before == run_clocks,
              $sformatf("%s: %0d gated clocks in %0d clocks", label, gated_edges - edges_before,
                        run_clocks));

        ones_fraction = real'(ones) / run_clocks;
        expected_fraction = (1.0 + INPUT_FS) / 2.0;
        check(ones_fraction > expected_fraction - ONES_TOLERANCE
              && ones_fraction < expected_fraction + ONES_TOLERANCE,
              $sformatf("%s: bitstream ones fraction %0.4f, expected %0.4f +- %0.2f",
                        label, ones_fraction, expected_fraction, ONES_TOLERANCE));
        $display("%s: ones fraction %0.4f over %0d clocks", label, ones_fraction, run_clocks);
    endtask

    // WATCHDOG
    localparam int LIMIT_CLOCKS = 3000;

    initial begin
        #(LIMIT_CLOCKS * PERIOD);
        $fatal(1, "bench still running after %0d clocks", LIMIT_CLOCKS);
    end

    // SEQUENCE
    initial begin
        int clocks;

        pd = 1'b1;
        repeat (HOLD_CLOCKS) @(posedge clk);
        #(SETTLE);
        check(clk_gated === 1'b0, $sformatf("power-down from time zero: clk_gated is %b", clk_gated));
        check_power_down("power-down from time zero");

        release_power_down("first release");
        wake_up("first release");
        run("first release", RUN_CLOCKS);

        // Power-down with ready and the bitstream high and the clock low, then again in the
        // middle of the count with the clock high, where the gate must hold clk_gated until
        // clk falls.
        clocks = 0;
        while (bitstream !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #(SETTLE);
            clocks++;
        end
        power_down("power-down after ready", 1'b0);

        release_power_down("aborted release");
        clocks = 0;
        while (gated_clocks() < ABORT_CLOCK && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #(SETTLE);
            clocks++;
        end
        check(gated_clocks() == ABORT_CLOCK,
              $sformatf("aborted release: %0d gated clocks, expected %0d", gated_clocks(), ABORT_CLOCK));
        power_down("power-down in the middle of the count", 1'b1);

        release_power_down("second release");
        wake_up("second release");
        run("second release", RUN_CLOCKS / 2);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
