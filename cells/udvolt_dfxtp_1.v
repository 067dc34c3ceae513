// udvolt_dfxtp_1: rising-edge D flip-flop, Q = D sampled at each rising edge of CLK.
// Functional model; power pins under USE_POWER_PINS, as the kit does.
`timescale 1ns / 1ps
module udvolt_dfxtp_1 (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    input  CLK,
    input  D,
    output reg Q
);
    always @(posedge CLK)
        Q <= D;
endmodule
