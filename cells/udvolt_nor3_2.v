// udvolt_nor3_2: Y = !(A | B | C). Functional model; power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
module udvolt_nor3_2 (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    input  A,
    input  B,
    input  C,
    output Y
);
    assign Y = ~(A | B | C);
endmodule
