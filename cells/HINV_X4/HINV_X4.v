// Hardened inverter of four fingers, Y = !A.
module HINV_X4 (A, Y);
  input A;
  output Y;

  assign Y = ~A;
endmodule
