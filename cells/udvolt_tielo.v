// udvolt_tielo: LO = 1'b0. Functional model; power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
module udvolt_tielo (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    output LO
);
    assign LO = 1'b0;
endmodule
