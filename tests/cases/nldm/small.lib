/* made-up library: one 2x3 table with the template's index, one with the load on index_1 */
library (small) {
  time_unit : "1ps";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.5;
  nom_temperature : -40;
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30");
    index_2 ("1, 2, 4");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 4");
    index_2 ("10, 30");
  }
  // a line comment
  cell (buf) {
    area : 3.5;
    cell_leakage_power : 2.5;
    pin (A) {
      direction : input;
      capacitance : 1.5;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (slew_by_load) {
          values ("10, 12, 16", \
                  "20, 22, 26");
        }
        cell_fall (load_by_slew) {
          values ("10, 20", "12, 22", "16, 26");
        }
        rise_transition (scalar) {
          values ("7");
        }
        fall_transition (slew_by_load) {
          index_1 ("5, 50");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
