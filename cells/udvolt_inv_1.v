// udvolt_inv_1: Y = !A. Functional model; power pins under USE_POWER_PINS, as the kit does.
`timescale 1ns / 1ps
module udvolt_inv_1 (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    input  A,
    output Y
);
    assign Y = ~A;
endmodule
