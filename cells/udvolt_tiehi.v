// udvolt_tiehi: HI = 1'b1. Functional model; power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
module udvolt_tiehi (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    output HI
);
    assign HI = 1'b1;
endmodule
