// Hardened buffer, X = A.
module HBUF_X2 (A, X);
  input A;
  output X;

  assign X = A;
endmodule
