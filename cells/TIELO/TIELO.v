// Tie-low cell, LO = 0.
module TIELO (LO);
  output LO;

  assign LO = 1'b0;
endmodule
