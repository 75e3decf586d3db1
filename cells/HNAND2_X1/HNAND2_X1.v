// Hardened two-input NAND, Y = !(A&B).
module HNAND2_X1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A & B);
endmodule
