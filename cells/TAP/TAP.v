// Well and substrate tap, no logic.
module TAP ();
endmodule
