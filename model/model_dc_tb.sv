// DC-input bench of the si_dsm model alone, writing its decision and states at every clock.
`timescale 1ns/1ps

// Plusargs: +parameters=PATH +seed=N (read by the model), +input_ua=X, +clocks=N, +samples=PATH.
// Line k of the samples, after the header, is gated clock k + 1: its decision y and the states
// that its B phase leaves. The first 9 clocks are held in reset, as by the wake-up sequencer.
module model_dc_tb;

    localparam real SAMPLE_DELAY = 3.0;

    logic clk_gated;
    logic running;
    real  input_ua = 0.0;
    logic y;
    real  state1_ua, state2_ua;

    model_harness harness (
        .input_ua (input_ua),
        .clk_gated(clk_gated),
        .running  (running),
        .y        (y),
        .state1_ua(state1_ua),
        .state2_ua(state2_ua)
    );

    // RECORD
    string samples_path;
    int    clocks, file;

    initial begin
        if (!$value$plusargs("input_ua=%f", input_ua)) $fatal(1, "model_dc_tb: no +input_ua=X given");
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "model_dc_tb: no +clocks=N given");
        if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "model_dc_tb: no +samples=PATH given");
        if (clocks <= 0) $fatal(1, "model_dc_tb: clocks must be positive");

        file = $fopen(samples_path, "w");
        if (file == 0) $fatal(1, "model_dc_tb: cannot write '%s'", samples_path);
        $fwrite(file, "clock y state1_ua state2_ua\n");

        @(posedge clk_gated);
        for (int k = 0; k < clocks; k++) begin
            @(posedge clk_gated);
            #SAMPLE_DELAY;
            $fwrite(file, "%0d %0d %.9e %.9e\n", k, y, state1_ua, state2_ua);
        end
        $fclose(file);

        $display("recorded_clocks = %0d", clocks);
        $finish;
    end

endmodule
