// Tie-high cell for the characteriser tests.
module TTIEHI (HI);
  output HI;

  assign HI = 1'b1;
endmodule
