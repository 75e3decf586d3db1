// Tie-high cell, HI = 1.
module TIEHI (HI);
  output HI;

  assign HI = 1'b1;
endmodule
