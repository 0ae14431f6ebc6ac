library (unclosed) {
  time_unit : "1ns";
  cell (buf) {
    area : 3.5;
