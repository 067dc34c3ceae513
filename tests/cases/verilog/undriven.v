// A model that leaves its output undriven: refused, not read as 0 or 1.
module undriven (input A, output Y);
endmodule
