// Hardened majority voter, X = A&B | B&C | A&C.
module HMAJ3_X1 (A, B, C, X);
  input A;
  input B;
  input C;
  output X;

  assign X = (A & B) | (B & C) | (A & C);
endmodule
