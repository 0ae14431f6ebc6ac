/* stand-in Liberty with round numbers */
library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.002, 0.010, 0.020");
    index_2 ("0.002, 0.010, 0.020");
  }
  cell (cml_buf_1) {
    area : 10;
    cell_leakage_power : 2000;
    pin (A) { direction : input; capacitance : 0.006; }
    pin (A_N) { direction : input; capacitance : 0.006; }
    pin (VB) { direction : input; capacitance : 0.001; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) { values ("0.001, 0.003, 0.005", "0.002, 0.004, 0.006", "0.003, 0.005, 0.007"); }
        cell_fall (delay_3x3) { values ("0.011, 0.013", "0.012, 0.014"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) { values ("0.001, 0.003, 0.005", "0.002, 0.004, 0.006", "0.003, 0.005, 0.007"); }
        cell_fall (delay_3x3) { values ("0.011, 0.013", "0.012, 0.014"); }
      }
    }
  }
}
