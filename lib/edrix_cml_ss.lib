/* edrix_cml_ss: written by python -m edrix.characterise from the netlists of
   signoff extract, with VB from cml_bias. Do not edit; rerun make lib. */
library (edrix_cml_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1uW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3.135;
  voltage_map (VCC, 3.135);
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
  operating_conditions (ss) {
    process : 1;
    temperature : 125;
    voltage : 3.135;
  }
  default_operating_conditions : ss;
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
    cell_leakage_power : 1992.57;
    leakage_power () {
      when : "!A";
      value : 1992.57;
    }
    leakage_power () {
      when : "A";
      value : 1992.57;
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
      capacitance : 0.0091274;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0091722;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.0052273;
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
            "0.0041456, 0.0066065, 0.011612", \
            "0.0036234, 0.0061878, 0.010962", \
            "0.0048461, 0.0070719, 0.011643"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0041443, 0.0059084, 0.01092", \
            "0.004728, 0.0062493, 0.0094154", \
            "0.0054316, 0.0075507, 0.011359"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0069616, 0.011608, 0.021618", \
            "0.0096596, 0.013177, 0.022164", \
            "0.0138, 0.016329, 0.023776"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0034636, 0.0094712, 0.020876", \
            "0.0036248, 0.0060573, 0.018333", \
            "0.006918, 0.0091458, 0.015499"\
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
            "0.0041188, 0.0065785, 0.011583", \
            "0.0035821, 0.0061425, 0.010923", \
            "0.0048173, 0.0070406, 0.011605"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.004112, 0.0058503, 0.010844", \
            "0.0047047, 0.0062212, 0.0093632", \
            "0.0054114, 0.0075285, 0.01133"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0069541, 0.011595, 0.021602", \
            "0.0096583, 0.013174, 0.022151", \
            "0.013896, 0.016348, 0.023771"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0033924, 0.0093868, 0.020822", \
            "0.0036094, 0.0059933, 0.018266", \
            "0.0069044, 0.0091207, 0.015418"\
          );
        }
      }
    }
  }
  cell (cml_ef_1) {
    area : 511.6608;
    cell_leakage_power : 3974.99;
    leakage_power () {
      when : "!A";
      value : 3974.99;
    }
    leakage_power () {
      when : "A";
      value : 3974.99;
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
      capacitance : 0.0027422;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0027507;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.015317;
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
            "0.00095148, 0.0021026, 0.002785", \
            "0.0011648, 0.0026173, 0.0035916", \
            "0.0014343, 0.0031463, 0.004387"\
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.001574, 0.0072917, 0.012552", \
            "0.001544, 0.0055192, 0.010065", \
            "0.0016301, 0.0045217, 0.0075437"\
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0030623, 0.0037613, 0.0047376", \
            "0.0082072, 0.0083052, 0.0086795", \
            "0.020265, 0.020295, 0.020407"\
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0044708, 0.013505, 0.020694", \
            "0.0084813, 0.013379, 0.019919", \
            "0.020353, 0.021054, 0.023225"\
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
            "0.00095052, 0.0021018, 0.0027841", \
            "0.0011625, 0.0026155, 0.0035899", \
            "0.00143, 0.0031426, 0.0043837"\
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0015709, 0.0072734, 0.012526", \
            "0.0015398, 0.0055089, 0.010044", \
            "0.0016243, 0.0045137, 0.0075327"\
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0030616, 0.0037599, 0.0047357", \
            "0.0082054, 0.008304, 0.0086779", \
            "0.020263, 0.020293, 0.020405"\
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0044596, 0.013478, 0.020664", \
            "0.0084768, 0.013357, 0.01989", \
            "0.02035, 0.021047, 0.02321"\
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
      capacitance : 1.1145;
    }
    pin (N) {
      direction : inout;
      capacitance : 1.1145;
    }
    pin (CT) {
      direction : inout;
      capacitance : 1.3522;
    }
  }
  cell (cml_dff_1) {
    area : 1241.0496;
    cell_leakage_power : 4007.83;
    leakage_power () {
      when : "!D & !CK";
      value : 4003.50;
    }
    leakage_power () {
      when : "!D & CK";
      value : 4003.50;
    }
    leakage_power () {
      when : "D & !CK";
      value : 4012.16;
    }
    leakage_power () {
      when : "D & CK";
      value : 4012.16;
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
      capacitance : 0.018264;
      clock : true;
      min_pulse_width_high : 0.018437;
      min_pulse_width_low : 0.025;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 0.019862;
    }
    pin (D) {
      direction : input;
      capacitance : 0.01092;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.023906, 0.026719, 0.025781", \
            "0.022969, 0.025781, 0.024844", \
            "0.0225, 0.025781, 0.024844"\
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.023438, 0.02625, 0.025313", \
            "0.0225, 0.025313, 0.024844", \
            "0.0225, 0.025313, 0.024375"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.005, -0.005, -0.00375", \
            "-0.00375, -0.00375, -0.001875", \
            "-0.003125, -0.003125, -0.00125"\
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.005, -0.005625, -0.00375", \
            "-0.00375, -0.00375, -0.001875", \
            "-0.00375, -0.003125, -0.001875"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.011075;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.011406;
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
            "0.016529, 0.018806, 0.023056", \
            "0.016388, 0.018456, 0.022583", \
            "0.018252, 0.020033, 0.023778"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.020241, 0.02274, 0.027088", \
            "0.018706, 0.021357, 0.02599", \
            "0.017763, 0.019957, 0.024879"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.027652, 0.031403, 0.037984", \
            "0.028358, 0.031977, 0.038612", \
            "0.029544, 0.033331, 0.040519"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.022883, 0.027714, 0.035552", \
            "0.022904, 0.027895, 0.036238", \
            "0.019601, 0.025432, 0.035272"\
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
            "0.016876, 0.019109, 0.023306", \
            "0.0167, 0.018742, 0.022828", \
            "0.018566, 0.020298, 0.023999"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.020309, 0.022793, 0.027123", \
            "0.018786, 0.021413, 0.026022", \
            "0.017847, 0.020035, 0.024918"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.027774, 0.031518, 0.038055", \
            "0.02842, 0.032025, 0.038647", \
            "0.029588, 0.033411, 0.040581"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.022773, 0.027653, 0.035556", \
            "0.022746, 0.027783, 0.036203", \
            "0.019409, 0.025275, 0.035194"\
          );
        }
      }
    }
  }
  cell (cml_bias) {
    area : 1937.7792;
    cell_leakage_power : 5890.10;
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
