// udvolt_lsdcvs_en_2: level shifter with enable, X = A & EN; A is in the VDDL domain,
// EN and X in VDDH. X is held low while EN is low.
// Functional model; power pins under USE_POWER_PINS, as the kit does.
`timescale 1ns / 1ps
module udvolt_lsdcvs_en_2 (
`ifdef USE_POWER_PINS
    inout VDDL,
    inout VDDH,
    inout VSS,
`endif
    input  A,
    input  EN,
    output X
);
    assign X = A & EN;
endmodule
