// Port list of the kit's clock gate, read as a black box for synthesis.
module sky130_fd_sc_hd__dlclkp_4 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);
endmodule
