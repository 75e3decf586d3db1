// Transition NAND gate for the characteriser tests.
module TTAG_X1 (A, B, Y);
  input A, B;
  output Y;

  assign Y = (A == B) ? ~A : 1'bz;
endmodule
