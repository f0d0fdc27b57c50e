library (case_garbled) {
  time_unit : "1ns";
  cell (case_buf_1) {
    pin (A) {
      direction : input;
    
  }
