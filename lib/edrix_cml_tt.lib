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
  nom_voltage : 3;
  voltage_map (VCC, 3);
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
    voltage : 3;
  }
  default_operating_conditions : tt;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.02");
    index_2 ("0.002, 0.008, 0.02");
  }
  cell (cml_buf_1) {
    area : 479.0016;
    cell_leakage_power : 2096.82;
    leakage_power () {
      when : "!A";
      value : 2096.82;
    }
    leakage_power () {
      when : "A";
      value : 2096.82;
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
      capacitance : 0.007827;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0078717;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.0048063;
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
            "0.0030555, 0.0051984, 0.0096545", \
            "0.0027139, 0.0048339, 0.0092003", \
            "0.0040383, 0.0059259, 0.0099085"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0032143, 0.0045282, 0.0090787", \
            "0.0036969, 0.0050992, 0.0078557", \
            "0.0043979, 0.0062885, 0.0097795"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0062766, 0.010377, 0.019144", \
            "0.0093298, 0.011983, 0.019695", \
            "0.010335, 0.013372, 0.020774"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0021885, 0.0077392, 0.018205", \
            "0.0030534, 0.0049309, 0.015859", \
            "0.0057427, 0.0079164, 0.013404"\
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
            "0.0030281, 0.0051712, 0.0096266", \
            "0.0026778, 0.0047942, 0.0091612", \
            "0.0040167, 0.0059009, 0.0098759"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.00319, 0.0044801, 0.0090079", \
            "0.0036786, 0.005076, 0.0078168", \
            "0.0043816, 0.0062702, 0.0097542"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0062659, 0.010367, 0.01913", \
            "0.00933, 0.011991, 0.019683", \
            "0.010402, 0.013386, 0.020764"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.002147, 0.0076561, 0.018151", \
            "0.0030393, 0.0048945, 0.015796", \
            "0.0057298, 0.0078932, 0.013352"\
          );
        }
      }
    }
  }
  cell (cml_bias) {
    area : 1861.5744;
    cell_leakage_power : 5402.69;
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
