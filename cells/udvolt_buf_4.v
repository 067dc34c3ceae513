// udvolt_buf_4: X = A. Functional model; power pins under USE_POWER_PINS.
`timescale 1ns / 1ps
module udvolt_buf_4 (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    input  A,
    output X
);
    assign X = A;
endmodule
