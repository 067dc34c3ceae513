// udvolt_xnor2_1: Y = !(A ^ B). Functional model; power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
module udvolt_xnor2_1 (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    input  A,
    input  B,
    output Y
);
    assign Y = ~(A ^ B);
endmodule
