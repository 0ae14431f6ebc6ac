/* stand-in for the kit's sg13g2_stdcell_typ_1p20V_25C, with made-up numbers */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.02, 0.1, 0.5");
  }
  lu_table_template (mpw_CONSTRAINT_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.5");
  }
  power_lut_template (passive_POWER_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.5");
  }
  cell (sg13g2_buf_1) {
    area : 7.0;
    cell_leakage_power : 100;
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.04, 0.064, 0.24", \
            "0.05, 0.08, 0.3", \
            "0.06, 0.096, 0.36" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.016, 0.04, 0.32", \
            "0.02, 0.05, 0.4", \
            "0.024, 0.06, 0.48" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.032, 0.056, 0.2", \
            "0.04, 0.07, 0.25", \
            "0.048, 0.084, 0.3" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.016, 0.032, 0.24", \
            "0.02, 0.04, 0.3", \
            "0.024, 0.048, 0.36" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0032, 0.00368, 0.0048", \
            "0.004, 0.0046, 0.006", \
            "0.0048, 0.00552, 0.0072" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.004, 0.00448, 0.0056", \
            "0.005, 0.0056, 0.007", \
            "0.006, 0.00672, 0.0084" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.0;
    cell_leakage_power : 500;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.3, 0.3, 0.3", \
            "0.3, 0.3, 0.3", \
            "0.3, 0.3, 0.3" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.3, 0.3, 0.3", \
            "0.3, 0.3, 0.3", \
            "0.3, 0.3, 0.3" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_3x3) {
          values ( \
            "0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05" \
          );
        }
        fall_power (POWER_3x3) {
          values ( \
            "0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05", \
            "0.05, 0.05, 0.05" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          values ("0.1, 0.1, 0.1");
        }
        fall_constraint (mpw_CONSTRAINT_3) {
          values ("0.12, 0.12, 0.12");
        }
      }
      internal_power () {
        rise_power (passive_POWER_3) {
          values ("0.03, 0.03, 0.03");
        }
        fall_power (passive_POWER_3) {
          values ("0.03, 0.03, 0.03");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ( \
            "0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ( \
            "0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15", \
            "0.15, 0.15, 0.15" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          values ( \
            "-0.05, -0.05, -0.05", \
            "-0.05, -0.05, -0.05", \
            "-0.05, -0.05, -0.05" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          values ( \
            "-0.05, -0.05, -0.05", \
            "-0.05, -0.05, -0.05", \
            "-0.05, -0.05, -0.05" \
          );
        }
      }
    }
  }
}
