library (cells) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  capacitive_load_unit (1, pf) ;
  cell (case_flop) {
    area : 20.0192 ;
  }
  /* 0.0008 um2 below the LEF's 4.14 x 2.72 um, so that the two views differ */
  cell (case_mux) {
    area : 11.2600 ;
  }
}
