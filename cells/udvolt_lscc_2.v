// udvolt_lscc_2: conventional cross-coupled level shifter (rival), X = A; A is in the VDDL domain, X in VDDH.
// Functional model; power pins under USE_POWER_PINS, as the kit does.
`timescale 1ns / 1ps
module udvolt_lscc_2 (
`ifdef USE_POWER_PINS
    inout VDDL,
    inout VDDH,
    inout VSS,
`endif
    input  A,
    output X
);
    assign X = A;
endmodule
