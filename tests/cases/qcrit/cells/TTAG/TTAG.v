// Transition NAND: Y = !A where A equals B, else Y floats and keeps its charge.
module TTAG (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (A == B) ? ~A : 1'bz;
endmodule
