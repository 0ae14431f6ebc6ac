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
      capacitance : 0.0023804;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0023878;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.013456;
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
            "0.00071564, 0.0016625, 0.0022379", \
            "0.00088748, 0.0020352, 0.0028342", \
            "0.0010525, 0.0023842, 0.0033655"\
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0012654, 0.0063991, 0.011172", \
            "0.0011402, 0.0044088, 0.0083676", \
            "0.0011717, 0.0032642, 0.0055505"\
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0030336, 0.003381, 0.0040107", \
            "0.0081537, 0.0081948, 0.0083525", \
            "0.020144, 0.020161, 0.020217"\
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0039367, 0.011789, 0.018106", \
            "0.0082966, 0.01171, 0.017431", \
            "0.020186, 0.020499, 0.02164"\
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
            "0.00071475, 0.0016617, 0.0022371", \
            "0.00088544, 0.0020336, 0.0028327", \
            "0.001049, 0.0023811, 0.0033628"\
          );
        }
        cell_fall (follower_3x3) {
          values ( \
            "0.0012623, 0.0063814, 0.011147", \
            "0.0011367, 0.0043995, 0.0083487", \
            "0.0011673, 0.0032582, 0.0055421"\
          );
        }
        rise_transition (follower_3x3) {
          values ( \
            "0.0030329, 0.0033801, 0.0040093", \
            "0.0081522, 0.0081937, 0.0083515", \
            "0.020142, 0.020159, 0.020216"\
          );
        }
        fall_transition (follower_3x3) {
          values ( \
            "0.0039278, 0.011765, 0.01808", \
            "0.0082933, 0.011692, 0.017407", \
            "0.020183, 0.020495, 0.021633"\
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
