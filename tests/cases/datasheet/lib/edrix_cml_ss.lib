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
    cell_leakage_power : 4000.00;
    pin (A) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0026;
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
            "0.0012, 0.0028, 0.0043", \
            "0.0014, 0.0030, 0.0045", \
            "0.0017, 0.0033, 0.0048" \
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0022, 0.0067, 0.0103", \
            "0.0024, 0.0069, 0.0105", \
            "0.0027, 0.0072, 0.0108" \
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0119, 0.0121, 0.0124", \
            "0.0121, 0.0123, 0.0126", \
            "0.0124, 0.0126, 0.0129" \
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0123, 0.0174, 0.0259", \
            "0.0125, 0.0176, 0.0261", \
            "0.0128, 0.0179, 0.0264" \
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
            "0.0013, 0.0029, 0.0044", \
            "0.0015, 0.0031, 0.0046", \
            "0.0018, 0.0034, 0.0049" \
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0023, 0.0068, 0.0104", \
            "0.0025, 0.0070, 0.0106", \
            "0.0028, 0.0073, 0.0109" \
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0119, 0.0121, 0.0124", \
            "0.0121, 0.0123, 0.0126", \
            "0.0124, 0.0126, 0.0129" \
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0123, 0.0174, 0.0259", \
            "0.0125, 0.0176, 0.0261", \
            "0.0128, 0.0179, 0.0264" \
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
      capacitance : 1.1086;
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
  cell (cml_dff_1) {
    area : 1241.0496;
    cell_leakage_power : 4080;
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
      capacitance : 0.017;
      clock : true;
      min_pulse_width_high : 0.019;
      min_pulse_width_low : 0.027;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 0.017;
    }
    pin (D) {
      direction : input;
      capacitance : 0.011;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.021, 0.021, 0.021", \
            "0.021, 0.021, 0.021", \
            "0.021, 0.021, 0.021" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.021, 0.021, 0.021", \
            "0.021, 0.021, 0.021", \
            "0.021, 0.021, 0.021" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.0035, -0.0035, -0.0035", \
            "-0.0035, -0.0035, -0.0035", \
            "-0.0035, -0.0035, -0.0035" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.0035, -0.0035, -0.0035", \
            "-0.0035, -0.0035, -0.0035", \
            "-0.0035, -0.0035, -0.0035" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.011;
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
            "0.022, 0.022, 0.022", \
            "0.022, 0.022, 0.022", \
            "0.022, 0.022, 0.022" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.022, 0.022, 0.022", \
            "0.022, 0.022, 0.022", \
            "0.022, 0.022, 0.022" \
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
            "0.022, 0.022, 0.022", \
            "0.022, 0.022, 0.022", \
            "0.022, 0.022, 0.022" \
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.022, 0.022, 0.022", \
            "0.022, 0.022, 0.022", \
            "0.022, 0.022, 0.022" \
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
