library (garbled) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02");
    index_2 ("0.001, 0.002");
  }
  cell (buf) {
    area : 3.5;
    cell_leakage_power : 1O0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t) { values ("0.01, 0.02", "0.03, 0,04x"); }
        cell_fall (t) { values ("0.01, 0.02, 0.03", "0.03, 0.04, 0.05"); }
      }
    }
  }
}
