// udvolt_dlxtp_1: D latch, transparent while GATE is high (Q follows D), holding Q while
// GATE is low. Functional model; power pins under USE_POWER_PINS, as the kit does.
`timescale 1ns / 1ps
module udvolt_dlxtp_1 (
`ifdef USE_POWER_PINS
    inout VDDH,
    inout VSS,
`endif
    input  D,
    input  GATE,
    output reg Q
);
    always @*
        if (GATE)
            Q = D;
endmodule
