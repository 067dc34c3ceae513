// udvolt_mux2_1: X = S ? A1 : A0. Functional model; power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
module udvolt_mux2_1 (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    input  A0,
    input  A1,
    input  S,
    output X
);
    assign X = S ? A1 : A0;
endmodule
