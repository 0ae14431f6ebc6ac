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
      capacitance : 0.0078274;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0078675;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.004719;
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
            "0.0030623, 0.0052042, 0.0096601", \
            "0.0026915, 0.0048141, 0.0091814", \
            "0.0040352, 0.0059173, 0.0098936"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0032313, 0.0045421, 0.0090837", \
            "0.0037064, 0.0051019, 0.0078392", \
            "0.0044046, 0.0062916, 0.0097746"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0062915, 0.010393, 0.019159", \
            "0.0093565, 0.012027, 0.019719", \
            "0.010472, 0.013444, 0.020808"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0021891, 0.0077328, 0.018207", \
            "0.0030414, 0.0048965, 0.015817", \
            "0.0057326, 0.0078979, 0.01335"\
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
            "0.0030359, 0.0051779, 0.0096332", \
            "0.0026524, 0.0047724, 0.0091407", \
            "0.0040126, 0.0058909, 0.0098592"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0032029, 0.0044878, 0.0090032", \
            "0.0036871, 0.0050769, 0.0077964", \
            "0.0043881, 0.0062728, 0.0097477"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0062835, 0.010384, 0.019147", \
            "0.0093597, 0.012039, 0.01971", \
            "0.010566, 0.013467, 0.020804"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0021405, 0.0076396, 0.018148", \
            "0.0030257, 0.0048565, 0.015748", \
            "0.005719, 0.0078729, 0.013296"\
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
      capacitance : 0.0081332;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0081982;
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
            "0.00071601, 0.0016613, 0.0022348", \
            "0.000896, 0.0020409, 0.0028386", \
            "0.0010824, 0.0024089, 0.0033873"\
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0012581, 0.0063999, 0.011199", \
            "0.0011536, 0.0044207, 0.0083908", \
            "0.0012094, 0.0033075, 0.0056001"\
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0030388, 0.0033901, 0.0040217", \
            "0.0081698, 0.0082092, 0.0083664", \
            "0.020175, 0.02019, 0.020245"\
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0039598, 0.011911, 0.018285", \
            "0.0083263, 0.011815, 0.017588", \
            "0.020227, 0.02056, 0.021728"\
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
            "0.00071117, 0.0016581, 0.0022322", \
            "0.00088718, 0.0020339, 0.0028325", \
            "0.0010661, 0.0023949, 0.0033746"\
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.001246, 0.006357, 0.011139", \
            "0.0011386, 0.0043921, 0.0083414", \
            "0.0011887, 0.0032812, 0.0055665"\
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0030361, 0.0033839, 0.0040122", \
            "0.0081639, 0.0082038, 0.0083605", \
            "0.020166, 0.020181, 0.020236"\
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0039214, 0.01182, 0.018177", \
            "0.0083126, 0.011741, 0.017491", \
            "0.020213, 0.020538, 0.021689"\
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
      capacitance : 1.079;
    }
    pin (N) {
      direction : inout;
      capacitance : 1.079;
    }
    pin (CT) {
      direction : inout;
      capacitance : 1.241;
    }
  }
  cell (cml_dff_1) {
    area : 1241.0496;
    cell_leakage_power : 4602.65;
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
      value : 4604.27;
    }
    leakage_power () {
      when : "D & CK";
      value : 4604.27;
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
      capacitance : 0.016067;
      clock : true;
      min_pulse_width_high : 0.01625;
      min_pulse_width_low : 0.017708;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 0.017776;
    }
    pin (D) {
      direction : input;
      capacitance : 0.017756;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.015938, 0.01875, 0.016875", \
            "0.015, 0.017812, 0.015938", \
            "0.015, 0.017812, 0.015938"\
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.015469, 0.018281, 0.016406", \
            "0.015, 0.017344, 0.015469", \
            "0.014531, 0.017344, 0.015469"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.005, -0.005, -0.00375", \
            "-0.004375, -0.00375, -0.001875", \
            "-0.004375, -0.00375, -0.0025"\
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.005625, -0.005, -0.00375", \
            "-0.004375, -0.00375, -0.0025", \
            "-0.005, -0.004375, -0.003125"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.017283;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.010448;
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
            "0.013, 0.015092, 0.019179", \
            "0.013134, 0.014937, 0.018814", \
            "0.01433, 0.016209, 0.01997"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.015004, 0.017321, 0.021569", \
            "0.013234, 0.015845, 0.020453", \
            "0.013757, 0.015629, 0.019357"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.02241, 0.026262, 0.033486", \
            "0.023257, 0.026974, 0.033931", \
            "0.023878, 0.02756, 0.035006"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.019547, 0.02422, 0.032444", \
            "0.018924, 0.023869, 0.032713", \
            "0.014369, 0.020667, 0.030713"\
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
            "0.013278, 0.015348, 0.019401", \
            "0.013367, 0.015169, 0.019027", \
            "0.014615, 0.016471, 0.020163"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.015052, 0.017356, 0.02159", \
            "0.013309, 0.015883, 0.020463", \
            "0.013822, 0.015675, 0.019381"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.022516, 0.026379, 0.033599", \
            "0.023356, 0.027071, 0.033976", \
            "0.023941, 0.027666, 0.035113"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.01945, 0.02417, 0.032472", \
            "0.018801, 0.023782, 0.032696", \
            "0.014208, 0.020516, 0.030643"\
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
