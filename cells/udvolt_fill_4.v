// udvolt_fill_4: no logic; power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
module udvolt_fill_4 (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS
`endif
);
endmodule
