// Hardened transition NAND gate (TAG), Y = !A while A and B agree and held otherwise.
module HTAG2_X1 (A, B, Y);
  input A, B;
  output Y;

  assign Y = (A == B) ? ~A : 1'bz;
endmodule
