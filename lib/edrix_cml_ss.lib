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
  nom_voltage : 2.85;
  voltage_map (VCC, 2.85);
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
    voltage : 2.85;
  }
  default_operating_conditions : ss;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.003, 0.008, 0.02");
    index_2 ("0.002, 0.008, 0.02");
  }
  cell (cml_buf_1) {
    area : 479.0016;
    cell_leakage_power : 1789.84;
    leakage_power () {
      when : "!A";
      value : 1789.84;
    }
    leakage_power () {
      when : "A";
      value : 1789.84;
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
      capacitance : 0.0090826;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.009127;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.0053816;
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
            "0.0041568, 0.0066178, 0.011623", \
            "0.0035804, 0.006155, 0.010934", \
            "0.0048063, 0.007028, 0.011593"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0041714, 0.0059392, 0.010924", \
            "0.0047578, 0.0062692, 0.0093959", \
            "0.005448, 0.0075585, 0.011345"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0069846, 0.011628, 0.021637", \
            "0.0097013, 0.013227, 0.0222", \
            "0.014192, 0.016527, 0.023862"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.003473, 0.0094299, 0.020854", \
            "0.0036018, 0.0059624, 0.018212", \
            "0.0068715, 0.0090711, 0.015267"\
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
            "0.00413, 0.0065895, 0.011594", \
            "0.0035393, 0.0061098, 0.010894", \
            "0.0047769, 0.0069963, 0.011555"\
          );
        }
        cell_fall (delay_3x3) {
          values ( \
            "0.0041391, 0.0058815, 0.010847", \
            "0.0047345, 0.0062414, 0.0093441", \
            "0.0054277, 0.0075361, 0.011315"\
          );
        }
        rise_transition (delay_3x3) {
          values ( \
            "0.0069775, 0.011615, 0.021622", \
            "0.0096981, 0.013222, 0.022186", \
            "0.014294, 0.01655, 0.023857"\
          );
        }
        fall_transition (delay_3x3) {
          values ( \
            "0.0034019, 0.0093438, 0.020798", \
            "0.0035868, 0.0059049, 0.018142", \
            "0.0068576, 0.0090471, 0.015187"\
          );
        }
      }
    }
  }
  cell (cml_bias) {
    area : 1861.5744;
    cell_leakage_power : 4591.32;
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
