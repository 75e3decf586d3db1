// Filler, no logic.
module FILL ();
endmodule
