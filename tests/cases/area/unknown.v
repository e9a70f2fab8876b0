module unknown ();
  case_flop flop ();
  case_nosuch ghost ();
endmodule
