/* edrix_cml_tt: written by python -m edrix.characterise from the netlists of
   signoff extract, with VB from cml_bias. Do not edit; rerun make lib. */
library (edrix_cml_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  voltage_map (VCC, 3.3);
  voltage_map (VEE, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  operating_conditions (tt) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : tt;
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.003, 0.008, 0.02");
    index_2 ("0.003, 0.008, 0.02");
  }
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
  cell (cml_buf_1) {
    area : 479.0016;
    cell_leakage_power : 2298.96;
    leakage_power () {
      when : "!A";
      value : 2298.96;
    }
    leakage_power () {
      when : "A";
      value : 2298.96;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0078182;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0078629;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.0047109;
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
            "0.0030519, 0.0051941, 0.00965", \
            "0.0027283, 0.004846, 0.009211", \
            "0.0040415, 0.0059318, 0.0099188"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0032017, 0.0045127, 0.0090808", \
            "0.0036836, 0.0050896, 0.0078606", \
            "0.0043884, 0.0062816, 0.0097809"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0062642, 0.010363, 0.019129", \
            "0.0093215, 0.011958, 0.019677", \
            "0.010222, 0.013313, 0.020745"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0021743, 0.0077518, 0.018207", \
            "0.0030528, 0.0049479, 0.015894", \
            "0.0057425, 0.0079275, 0.013446"\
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
            "0.0030243, 0.0051668, 0.0096219", \
            "0.0026921, 0.0048059, 0.0091716", \
            "0.00402, 0.0059069, 0.0098862"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0031785, 0.0044639, 0.0090099", \
            "0.0036653, 0.0050663, 0.0078214", \
            "0.0043721, 0.0062632, 0.0097555"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0062534, 0.010352, 0.019115", \
            "0.0093233, 0.011967, 0.019664", \
            "0.010284, 0.013325, 0.020734"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0021318, 0.0076692, 0.018153", \
            "0.0030383, 0.0049112, 0.015831", \
            "0.0057294, 0.0079041, 0.013392"\
          );
        }
      }
    }
  }
  cell (cml_ef_1) {
    area : 511.6608;
    cell_leakage_power : 4590.43;
    leakage_power () {
      when : "!A";
      value : 4590.43;
    }
    leakage_power () {
      when : "A";
      value : 4590.43;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0023827;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0023915;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.013547;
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
            "0.00071135, 0.0016594, 0.0022354", \
            "0.00088845, 0.002035, 0.0028338", \
            "0.0010689, 0.0023973, 0.0033768"\
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.001253, 0.0063939, 0.011186", \
            "0.001141, 0.0044088, 0.0083798", \
            "0.0011923, 0.0032863, 0.0055751"\
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0030359, 0.0033806, 0.0040101", \
            "0.0081658, 0.0082029, 0.0083591", \
            "0.020167, 0.020182, 0.020237"\
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0039247, 0.011831, 0.018183", \
            "0.0083155, 0.011752, 0.017507", \
            "0.020216, 0.020541, 0.021695"\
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
            "0.00071046, 0.0016587, 0.0022347", \
            "0.0008864, 0.0020333, 0.0028322", \
            "0.0010652, 0.0023941, 0.0033739"\
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0012499, 0.006376, 0.01116", \
            "0.0011374, 0.0043994, 0.0083605", \
            "0.0011876, 0.00328, 0.0055663"\
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0030352, 0.0033797, 0.0040089", \
            "0.0081642, 0.0082018, 0.0083581", \
            "0.020166, 0.020181, 0.020236"\
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0039158, 0.011806, 0.018155", \
            "0.0083121, 0.011733, 0.017481", \
            "0.020213, 0.020536, 0.021686"\
          );
        }
      }
    }
  }
  cell (cml_term_100) {
    area : 1023.3216;
    cell_leakage_power : 0.00;
    dont_use : true;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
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
  cell (cml_dff_1) {
    area : 1241.0496;
    cell_leakage_power : 4602.64;
    leakage_power () {
      when : "!D & !CK";
      value : 4601.03;
    }
    leakage_power () {
      when : "!D & CK";
      value : 4601.03;
    }
    leakage_power () {
      when : "D & !CK";
      value : 4604.26;
    }
    leakage_power () {
      when : "D & CK";
      value : 4604.26;
    }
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
      capacitance : 0.016079;
      clock : true;
      min_pulse_width_high : 0.01625;
      min_pulse_width_low : 0.019167;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 0.017717;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0097736;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.016875, 0.019688, 0.017812", \
            "0.016406, 0.019219, 0.017344", \
            "0.016406, 0.019219, 0.017344"\
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.016875, 0.019219, 0.017812", \
            "0.015938, 0.01875, 0.016875", \
            "0.015938, 0.01875, 0.016875"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.005625, -0.005625, -0.004375", \
            "-0.005, -0.004375, -0.003125", \
            "-0.005, -0.004375, -0.003125"\
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.00625, -0.005625, -0.005", \
            "-0.005, -0.004375, -0.003125", \
            "-0.005625, -0.005, -0.00375"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.0099173;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.010457;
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
            "0.012944, 0.015038, 0.01913", \
            "0.013096, 0.014901, 0.018782", \
            "0.014284, 0.016167, 0.019938"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.014945, 0.017264, 0.021518", \
            "0.0132, 0.015803, 0.020408", \
            "0.01373, 0.015604, 0.019328"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.022337, 0.026186, 0.033418", \
            "0.023208, 0.026916, 0.033871", \
            "0.023852, 0.027516, 0.034949"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.019434, 0.024102, 0.032335", \
            "0.018794, 0.023735, 0.032585", \
            "0.014197, 0.020496, 0.030559"\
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
            "0.013222, 0.015294, 0.019351", \
            "0.01333, 0.015133, 0.018994", \
            "0.014569, 0.016429, 0.020131"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.015003, 0.017308, 0.021547", \
            "0.013279, 0.015849, 0.020428", \
            "0.013797, 0.015653, 0.019357"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.02244, 0.0263, 0.033528", \
            "0.023303, 0.02701, 0.033912", \
            "0.023912, 0.027618, 0.035051"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.019349, 0.024063, 0.032371", \
            "0.01869, 0.023661, 0.032577", \
            "0.014071, 0.020363, 0.030495"\
          );
        }
      }
    }
  }
  cell (cml_bias) {
    area : 1937.7792;
    cell_leakage_power : 6976.04;
    dont_use : true;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      direction : output;
    }
  }
}
