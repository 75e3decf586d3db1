// Hardened two-input NOR, Y = !(A|B).
module HNOR2_X1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ~(A | B);
endmodule
