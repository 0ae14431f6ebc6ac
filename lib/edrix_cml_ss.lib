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
      capacitance : 0.018303;
      clock : true;
      min_pulse_width_high : 0.018437;
      min_pulse_width_low : 0.026458;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 0.019841;
    }
    pin (D) {
      direction : input;
      capacitance : 0.010962;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.019688, 0.021094, 0.021094", \
            "0.01875, 0.020625, 0.020156", \
            "0.01875, 0.020156, 0.020156"\
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.019688, 0.021094, 0.020625", \
            "0.01875, 0.020156, 0.020156", \
            "0.01875, 0.020156, 0.019688"\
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
            "-0.00375, -0.003125, -0.001875"\
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.005, -0.005625, -0.00375", \
            "-0.00375, -0.00375, -0.0025", \
            "-0.00375, -0.00375, -0.0025"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.011115;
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
            "0.01656, 0.01884, 0.023092", \
            "0.016388, 0.018452, 0.022579", \
            "0.018256, 0.020041, 0.023784"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.020298, 0.022795, 0.027141", \
            "0.018718, 0.021368, 0.026", \
            "0.017772, 0.019962, 0.024878"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.027633, 0.031387, 0.037975", \
            "0.028383, 0.031985, 0.038616", \
            "0.029561, 0.03334, 0.04052"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.022864, 0.027696, 0.035533", \
            "0.022894, 0.02789, 0.036234", \
            "0.019587, 0.025423, 0.035266"\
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
            "0.016908, 0.019144, 0.023342", \
            "0.0167, 0.018739, 0.022824", \
            "0.018571, 0.020306, 0.024004"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.020367, 0.022849, 0.027176", \
            "0.018797, 0.021424, 0.02603", \
            "0.017855, 0.020041, 0.024916"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.027757, 0.031504, 0.038048", \
            "0.028442, 0.032033, 0.03865", \
            "0.029603, 0.033421, 0.040582"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.022754, 0.027637, 0.035537", \
            "0.022737, 0.02778, 0.0362", \
            "0.019394, 0.025266, 0.035188"\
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
