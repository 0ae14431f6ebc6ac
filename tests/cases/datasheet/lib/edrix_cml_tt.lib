/* stand-in for the characteriser's edrix_cml_tt, with made-up numbers */
library (edrix_cml_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.02");
    index_2 ("0.002, 0.008, 0.02");
  }
  lu_table_template (follower_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.02");
    index_2 ("0.007, 0.028, 0.045");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.003, 0.008, 0.02");
    index_2 ("0.003, 0.008, 0.02");
  }
  cell (cml_ef_1) {
    area : 511.6608;
    cell_leakage_power : 4590.00;
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.013;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (follower_3x3) {
          values ( \
            "0.0008, 0.0018, 0.0028", \
            "0.0010, 0.0020, 0.0030", \
            "0.0013, 0.0023, 0.0033" \
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0013, 0.0043, 0.0068", \
            "0.0015, 0.0045, 0.0070", \
            "0.0018, 0.0048, 0.0073" \
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0078, 0.0080, 0.0082", \
            "0.0080, 0.0082, 0.0084", \
            "0.0083, 0.0085, 0.0087" \
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0081, 0.0115, 0.0172", \
            "0.0083, 0.0117, 0.0174", \
            "0.0086, 0.0120, 0.0177" \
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
        cell_rise (follower_3x3) {
          values ( \
            "0.0009, 0.0019, 0.0029", \
            "0.0011, 0.0021, 0.0031", \
            "0.0014, 0.0024, 0.0034" \
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0014, 0.0044, 0.0069", \
            "0.0016, 0.0046, 0.0071", \
            "0.0019, 0.0049, 0.0074" \
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0078, 0.0080, 0.0082", \
            "0.0080, 0.0082, 0.0084", \
            "0.0083, 0.0085, 0.0087" \
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0081, 0.0115, 0.0172", \
            "0.0083, 0.0117, 0.0174", \
            "0.0086, 0.0120, 0.0177" \
          );
        }
      }
    }
  }
  cell (cml_term_100) {
    area : 1023.3216;
    cell_leakage_power : 0.00;
    dont_use : true;
    pin (P) {
      direction : inout;
      capacitance : 1.0727;
    }
    pin (N) {
      direction : inout;
      capacitance : 1.0727;
    }
    pin (CT) {
      direction : inout;
      capacitance : 1.2317;
    }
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
      capacitance : 0.005;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.005;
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
            "0.0040, 0.0060, 0.0100", \
            "0.0045, 0.0065, 0.0105", \
            "0.0055, 0.0075, 0.0115" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0045, 0.0065, 0.0105", \
            "0.0050, 0.0070, 0.0110", \
            "0.0060, 0.0080, 0.0120" \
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
            "0.0043, 0.0063, 0.0103", \
            "0.0048, 0.0068, 0.0108", \
            "0.0058, 0.0078, 0.0118" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0047, 0.0067, 0.0107", \
            "0.0052, 0.0072, 0.0112", \
            "0.0062, 0.0082, 0.0122" \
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
  cell (cml_dff_1) {
    area : 1241.0496;
    cell_leakage_power : 4620;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (CK) {
      direction : input;
      capacitance : 0.016;
      clock : true;
      min_pulse_width_high : 0.016;
      min_pulse_width_low : 0.02;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 0.016;
    }
    pin (D) {
      direction : input;
      capacitance : 0.01;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016", \
            "0.016, 0.016, 0.016" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.004, -0.004, -0.004", \
            "-0.004, -0.004, -0.004", \
            "-0.004, -0.004, -0.004" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.004, -0.004, -0.004", \
            "-0.004, -0.004, -0.004", \
            "-0.004, -0.004, -0.004" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.01;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.01;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.015, 0.015, 0.015", \
            "0.015, 0.015, 0.015", \
            "0.015, 0.015, 0.015" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.015, 0.015, 0.015", \
            "0.015, 0.015, 0.015", \
            "0.015, 0.015, 0.015" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.02, 0.02, 0.02", \
            "0.02, 0.02, 0.02", \
            "0.02, 0.02, 0.02" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.02, 0.02, 0.02", \
            "0.02, 0.02, 0.02", \
            "0.02, 0.02, 0.02" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ( \
            "0.015, 0.015, 0.015", \
            "0.015, 0.015, 0.015", \
            "0.015, 0.015, 0.015" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.015, 0.015, 0.015", \
            "0.015, 0.015, 0.015", \
            "0.015, 0.015, 0.015" \
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.02, 0.02, 0.02", \
            "0.02, 0.02, 0.02", \
            "0.02, 0.02, 0.02" \
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.02, 0.02, 0.02", \
            "0.02, 0.02, 0.02", \
            "0.02, 0.02, 0.02" \
          );
        }
      }
    }
  }
}
