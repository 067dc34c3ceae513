// A deliberately wrong inverter model (a buffer): the truth table must show it.
module wrong_inv (input A, output Y);
    assign Y = A;
endmodule
