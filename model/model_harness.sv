// Clock, clock gate and wake-up around the si_dsm model, as the sequencer drives them.
`timescale 1ns/1ps

module model_harness (
    input  real  input_ua,
    output logic clk_gated,
    output logic running,     // int_reset released
    output logic y,
    output real  state1_ua,
    output real  state2_ua
);

    localparam real PERIOD = 408.163;
    localparam int  POWER_DOWN_CLOCKS = 3;
    localparam int  RESET_CLOCKS = 10;

    logic clk = 1'b0;
    logic bias_en = 1'b0;
    logic int_reset = 1'b1;
    logic gate_open = 1'b0;

    si_dsm_model dut (
        .clk_gated(clk_gated),
        .bias_en  (bias_en),
        .int_reset(int_reset),
        .input_ua (input_ua),
        .y        (y),
        .state1_ua(state1_ua),
        .state2_ua(state2_ua)
    );

    // CLOCK AND GATE
    always #(PERIOD / 2) clk = ~clk;

    always @(clk or bias_en)
        if (!clk) gate_open = bias_en;

    assign clk_gated = clk & gate_open;

    // WAKE-UP
    // The sequencer's reset flop is clocked by clk_gated and falls on its tenth rising edge.
    initial begin
        repeat (POWER_DOWN_CLOCKS) @(posedge clk);
        bias_en <= 1'b1;
        repeat (RESET_CLOCKS) @(posedge clk_gated);
        int_reset <= 1'b0;
    end

    assign running = !int_reset;

endmodule
