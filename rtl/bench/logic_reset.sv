// Reset test of the wake-up sequencer: no output may be unknown after reset or after release.
`timescale 1ns / 1ps

module logic_reset;

    localparam realtime PERIOD = 408.163;
    localparam realtime SETTLE = 5.0;          // after an edge, past the cells' unit delays
    localparam int RESET_CLOCKS = 3;           // pd high with the clock running, before the first look
    localparam int POWER_DOWN_CLOCKS = 20;
    localparam int TIMEOUT_CLOCKS = 100;
    localparam int RUN_CLOCKS = 50;
    localparam int OUTPUTS = 5;

    logic clk;
    logic pd;
    logic y;
    wire  clk_gated;
    wire  bias_en;
    wire  int_reset;
    wire  ready;
    wire  bitstream;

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

    // CLOCK AND POWER-DOWN FROM TIME ZERO
    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // UNKNOWN OUTPUTS
    // Each output counts once in each stage in which it was ever x or z.
    int unknown_outputs = 0;
    bit [OUTPUTS-1:0] seen_unknown;
    string stage;
    bit watching = 0;

    function automatic logic [OUTPUTS-1:0] outputs();
        return {clk_gated, bias_en, int_reset, ready, bitstream};
    endfunction

    function automatic string output_name(input int index);
        case (index)
            4: return "clk_gated";
            3: return "bias_en";
            2: return "int_reset";
            1: return "ready";
            default: return "bitstream";
        endcase
    endfunction

    task automatic look();
        logic [OUTPUTS-1:0] values;
        values = outputs();
        for (int index = 0; index < OUTPUTS; index++) begin
            if ($isunknown(values[index]) && !seen_unknown[index]) begin
                seen_unknown[index] = 1;
                unknown_outputs++;
                $display("UNKNOWN at %0.1f ns, %s: %s is %b", $realtime, stage,
                         output_name(index), values[index]);
            end
        end
    endtask

    task automatic begin_stage(input string name);
        stage = name;
        seen_unknown = '0;
    endtask

    always @(clk) begin
        #(SETTLE);
        if (watching) look();
    end

    // SEQUENCE
    initial begin
        int clocks;

        pd = 1'b1;
        y = 1'bx;
        repeat (RESET_CLOCKS) @(posedge clk);

        begin_stage("after reset with pd high and y unknown");
        watching = 1;
        repeat (POWER_DOWN_CLOCKS) @(posedge clk);

        // y stays unknown through the count, where the bitstream is held low
        begin_stage("after release with y unknown until ready");
        @(negedge clk);
        #(PERIOD / 4);
        pd = 1'b0;
        clocks = 0;
        while (ready !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            #(SETTLE);
            clocks++;
        end
        if (ready !== 1'b1) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.1f ns, %s: ready not high %0d clocks after release", $realtime,
                     stage, clocks);
        end

        begin_stage("after ready with y known");
        for (int clock = 0; clock < RUN_CLOCKS; clock++) begin
            y = clock % 3 != 0;
            @(posedge clk);
        end

        begin_stage("in power-down again with y unknown");
        @(posedge clk);
        #(PERIOD / 4);
        pd = 1'b1;
        y = 1'bx;
        repeat (POWER_DOWN_CLOCKS) @(posedge clk);

        watching = 0;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
