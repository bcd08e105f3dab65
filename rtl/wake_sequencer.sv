// Wake-up sequencer of the si_dsm modulator: clock gate, bias release, reset and ready.
module wake_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic y,
    output logic clk_gated,
    output logic bias_en,
    output logic int_reset,
    output logic ready,
    output logic bitstream
);

    localparam int RESET_CLOCKS = 10;
    localparam int READY_CLOCKS = RESET_CLOCKS + 32;

    // PD SYNCHRONISER
    // Both stages clear asynchronously on pd, so the release is synchronous
    // to clk and the assertion takes effect at once.
    logic run_meta;
    logic run;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            run_meta <= 1'b0;
            run      <= 1'b0;
        end else begin
            run_meta <= 1'b1;
            run      <= run_meta;
        end
    end

    assign bias_en = run;

    // CLOCK GATE
    // The kit's integrated clock gate drives the count, the retiming flop and
    // the phase generator, in place of a latch and a minimum-size AND gate.
    sky130_fd_sc_hd__dlclkp_4 clock_gate (
        .CLK (clk),
        .GATE(run),
        .GCLK(clk_gated)
    );

    // WAKE-UP COUNT
    logic [5:0] count;

    always_ff @(posedge clk_gated or posedge pd) begin
        if (pd) count <= '0;
        else if (count != 6'(READY_CLOCKS)) count <= count + 6'd1;
    end

    always_ff @(posedge clk_gated or posedge pd) begin
        if (pd) begin
            int_reset <= 1'b1;
            ready     <= 1'b0;
        end else begin
            int_reset <= count < 6'(RESET_CLOCKS - 1);
            ready     <= count >= 6'(READY_CLOCKS - 1);
        end
    end

    // BITSTREAM RETIMING
    always_ff @(posedge clk_gated or posedge pd) begin
        if (pd) bitstream <= 1'b0;
        else    bitstream <= ready & y;
    end

endmodule
