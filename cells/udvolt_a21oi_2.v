// udvolt_a21oi_2: Y = !((A1 & A2) | B1). Functional model; power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
module udvolt_a21oi_2 (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    input  A1,
    input  A2,
    input  B1,
    output Y
);
    assign Y = ~((A1 & A2) | B1);
endmodule
