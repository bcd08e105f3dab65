// Sine-input bench of the si_dsm model alone, writing its bitstream for the SNDR.
`timescale 1ns/1ps

// Plusargs: +parameters=PATH +seed=N (read by the model), +bits=PATH (written), +clocks=N (recorded,
// default 8194*128), +settle=N (clocks between the reset release and the record, default 1024),
// +amplitude_dbfs=X (default -6).
module model_sndr_tb;

    localparam real FULL_SCALE_UA = 6.5;
    localparam real PI = 3.14159265358979323846;
    localparam int  TONE_CYCLES = 857;
    localparam int  TONE_CLOCKS = 8192 * 128;
    localparam int  LINE_LENGTH = 128;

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

    // TONE
    real amplitude_ua;
    int  clock_index = 0;

    always @(posedge clk_gated) begin
        input_ua <= amplitude_ua * $sin(2.0 * PI * TONE_CYCLES * (clock_index % TONE_CLOCKS) / TONE_CLOCKS);
        clock_index <= clock_index + 1;
    end

    // WAKE-UP AND RECORD
    string bits_path;
    int    clocks, settle, file;
    real   amplitude_dbfs;
    real   peak_state1_ua = 0.0;
    real   peak_state2_ua = 0.0;
    bit    recording = 1'b0;

    always @(negedge clk_gated)
        if (recording) begin
            if ($abs(state1_ua) > peak_state1_ua) peak_state1_ua = $abs(state1_ua);
            if ($abs(state2_ua) > peak_state2_ua) peak_state2_ua = $abs(state2_ua);
        end

    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model_sndr_tb: no +bits=PATH given");
        if (!$value$plusargs("clocks=%d", clocks)) clocks = (8192 + 2) * 128;
        if (!$value$plusargs("settle=%d", settle)) settle = 1024;
        if (!$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs)) amplitude_dbfs = -6.0;
        if (clocks <= 0 || settle < 0) $fatal(1, "model_sndr_tb: clocks must be positive and settle not negative");
        amplitude_ua = FULL_SCALE_UA * 10.0 ** (amplitude_dbfs / 20.0);

        file = $fopen(bits_path, "w");
        if (file == 0) $fatal(1, "model_sndr_tb: cannot write '%s'", bits_path);
        $fwrite(file, "clocks %0d\n", clocks);

        wait (running);
        repeat (settle) @(posedge clk_gated);

        // The retiming flop takes y on the rising edge, so each bit is the decision of the clock before.
        recording = 1'b1;
        for (int n = 1; n <= clocks; n++) begin
            @(posedge clk_gated);
            $fwrite(file, "%0d", y);
            if (n % LINE_LENGTH == 0 || n == clocks) $fwrite(file, "\n");
        end
        recording = 1'b0;
        $fclose(file);

        $display("peak_state1_ua = %.6f", peak_state1_ua);
        $display("peak_state2_ua = %.6f", peak_state2_ua);
        $display("recorded_clocks = %0d", clocks);
        $finish;
    end

endmodule
