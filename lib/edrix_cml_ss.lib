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
      capacitance : 0.0091369;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.009177;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.0052364;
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
            "0.0041604, 0.0066212, 0.011626", \
            "0.0035999, 0.0061694, 0.010946", \
            "0.0048319, 0.007053, 0.011617"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0041774, 0.0059441, 0.01093", \
            "0.0047603, 0.0062725, 0.0094051", \
            "0.0054537, 0.0075661, 0.011358"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0069927, 0.011641, 0.021651", \
            "0.0096914, 0.013223, 0.022205", \
            "0.014109, 0.016486, 0.023851"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0034922, 0.00946, 0.020881", \
            "0.0036169, 0.0059988, 0.018271", \
            "0.0069044, 0.0091129, 0.015359"\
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
            "0.0041349, 0.0065942, 0.011598", \
            "0.0035563, 0.0061226, 0.010906", \
            "0.0048012, 0.0070198, 0.011577"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0041413, 0.0058791, 0.010843", \
            "0.0047353, 0.0062418, 0.0093485", \
            "0.005433, 0.0075429, 0.011327"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.006988, 0.01163, 0.021638", \
            "0.0096928, 0.013224, 0.022195", \
            "0.014228, 0.016518, 0.023851"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0034129, 0.0093645, 0.020822", \
            "0.0036005, 0.0059319, 0.018197", \
            "0.0068901, 0.0090861, 0.015269"\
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
      capacitance : 0.0088917;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0089554;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.015316;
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
            "0.00095618, 0.0021029, 0.0027841", \
            "0.0011735, 0.0026238, 0.0035964", \
            "0.0014502, 0.0031595, 0.0043988"\
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0015751, 0.0072927, 0.012565", \
            "0.0015591, 0.0055276, 0.010075", \
            "0.0016512, 0.0045471, 0.0075706"\
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0030673, 0.0037748, 0.0047545", \
            "0.0082118, 0.0083136, 0.0086941", \
            "0.020275, 0.020305, 0.020417"\
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0045177, 0.013593, 0.020812", \
            "0.0084962, 0.013455, 0.020013", \
            "0.020368, 0.021082, 0.023282"\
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
            "0.00095053, 0.0020995, 0.002781", \
            "0.0011635, 0.0026161, 0.0035897", \
            "0.0014311, 0.0031435, 0.0043845"\
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0015631, 0.0072483, 0.012503", \
            "0.0015411, 0.0054984, 0.010021", \
            "0.0016258, 0.0045148, 0.0075313"\
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0030635, 0.0037645, 0.0047413", \
            "0.0082052, 0.008307, 0.0086842", \
            "0.020263, 0.020293, 0.020407"\
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0044675, 0.013491, 0.020693", \
            "0.0084783, 0.013369, 0.019904", \
            "0.02035, 0.02105, 0.023217"\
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
      capacitance : 1.1199;
    }
    pin (N) {
      direction : inout;
      capacitance : 1.1199;
    }
    pin (CT) {
      direction : inout;
      capacitance : 1.3615;
    }
  }
  cell (cml_dff_1) {
    area : 1241.0496;
    cell_leakage_power : 4007.80;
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
      value : 4012.11;
    }
    leakage_power () {
      when : "D & CK";
      value : 4012.11;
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
      capacitance : 0.018242;
      clock : true;
      min_pulse_width_high : 0.018437;
      min_pulse_width_low : 0.024271;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 0.019931;
    }
    pin (D) {
      direction : input;
      capacitance : 0.019504;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0225, 0.025313, 0.024375", \
            "0.021562, 0.024375, 0.023438", \
            "0.021094, 0.024375, 0.023438"\
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.022031, 0.024844, 0.023906", \
            "0.021094, 0.023906, 0.022969", \
            "0.021094, 0.023906, 0.022969"\
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "-0.004375, -0.004375, -0.0025", \
            "-0.003125, -0.0025, -0.000625", \
            "-0.003125, -0.0025, -0.000625"\
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "-0.004375, -0.005, -0.003125", \
            "-0.003125, -0.003125, -0.00125", \
            "-0.003125, -0.0025, -0.00125"\
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.019042;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.011435;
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
            "0.016605, 0.018877, 0.023118", \
            "0.016447, 0.018511, 0.022631", \
            "0.018309, 0.020085, 0.023821"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.020308, 0.022801, 0.027141", \
            "0.018762, 0.021412, 0.026041", \
            "0.017797, 0.01999, 0.02492"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.027741, 0.031489, 0.038053", \
            "0.028416, 0.032041, 0.038675", \
            "0.029583, 0.033384, 0.040577"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.022987, 0.02782, 0.035641", \
            "0.023031, 0.028022, 0.03635", \
            "0.019776, 0.025601, 0.03542"\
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
            "0.01695, 0.019179, 0.023368", \
            "0.016757, 0.018795, 0.022874", \
            "0.01862, 0.020348, 0.024041"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.020368, 0.022847, 0.027166", \
            "0.018834, 0.021459, 0.026061", \
            "0.01788, 0.020065, 0.02495"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.027863, 0.031602, 0.038125", \
            "0.028479, 0.03209, 0.038711", \
            "0.029629, 0.033465, 0.04064"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.022863, 0.027747, 0.035638", \
            "0.022854, 0.027897, 0.036308", \
            "0.019558, 0.025427, 0.035335"\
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
