module hand ();
  case_flop flop ();
  case_mux mux ();
  case_tap tap ();
endmodule
