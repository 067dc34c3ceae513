// udvolt_isolo_1: isolation clamp-low, X = A & !SLEEP (X held low while SLEEP is high).
// Functional model; power pins under USE_POWER_PINS, as the kit does.
`timescale 1ns / 1ps
module udvolt_isolo_1 (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    input  A,
    input  SLEEP,
    output X
);
    assign X = A & ~SLEEP;
endmodule
