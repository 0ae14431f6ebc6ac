/* stand-in for the characteriser's edrix_cml_ss, with made-up numbers */
library (edrix_cml_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3.135;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.02");
    index_2 ("0.002, 0.008, 0.02");
  }
  cell (cml_bias) {
    area : 1861.5744;
    cell_leakage_power : 5400.00;
    dont_use : true;
    pin (VB) {
      direction : output;
    }
  }
  cell (cml_buf_1) {
    area : 479.0016;
    cell_leakage_power : 2100.00;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.006;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0055, 0.0085, 0.0145", \
            "0.0060, 0.0090, 0.0150", \
            "0.0070, 0.0100, 0.0160" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0050, 0.0074, 0.0125", \
            "0.0055, 0.0079, 0.0130", \
            "0.0065, 0.0089, 0.0140" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0080, 0.0100, 0.0150", \
            "0.0085, 0.0105, 0.0155", \
            "0.0090, 0.0110, 0.0160" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0080, 0.0100, 0.0150", \
            "0.0085, 0.0105, 0.0155", \
            "0.0090, 0.0110, 0.0160" \
          );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ( \
            "0.0045, 0.0069, 0.0115", \
            "0.0050, 0.0074, 0.0120", \
            "0.0060, 0.0084, 0.0130" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0047, 0.0071, 0.0120", \
            "0.0052, 0.0076, 0.0125", \
            "0.0062, 0.0086, 0.0135" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0080, 0.0100, 0.0150", \
            "0.0085, 0.0105, 0.0155", \
            "0.0090, 0.0110, 0.0160" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0080, 0.0100, 0.0150", \
            "0.0085, 0.0105, 0.0155", \
            "0.0090, 0.0110, 0.0160" \
          );
        }
      }
    }
  }
}
