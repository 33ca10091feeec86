/* combinational */
library (snaq_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (snaq_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : snaq_slow_1p08V_125C;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.05");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.05");
  }
  cell (sg13g2_xor2_1) {
    area : 12.5;
    cell_leakage_power : 152.5;
    leakage_power () {
      value : 100;
      when : "!A&!B";
    }
    leakage_power () {
      value : 135;
      when : "!A&B";
    }
    leakage_power () {
      value : 170;
      when : "A&!B";
    }
    leakage_power () {
      value : 205;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0022;
      rise_capacitance : 0.0021;
      rise_capacitance_range (0.002, 0.0022);
      fall_capacitance : 0.0023;
      fall_capacitance_range (0.00225, 0.00235);
      max_transition : 0.4;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0026;
      rise_capacitance : 0.0025;
      rise_capacitance_range (0.0024, 0.0026);
      fall_capacitance : 0.0027;
      fall_capacitance_range (0.00265, 0.00275);
      max_transition : 0.4;
    }
    pin (X) {
      direction : output;
      function : "A^B";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.077, 0.144", \
            "0.114, 0.174" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.035, 0.075", \
            "0.055, 0.095" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.092, 0.159", \
            "0.129, 0.189" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.045, 0.085", \
            "0.065, 0.105" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.001375, 0.001875", \
            "0.001625, 0.002" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.0015, 0.002", \
            "0.00175, 0.002125" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        sdf_cond : "B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.07, 0.137", \
            "0.107, 0.174" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.035, 0.07", \
            "0.055, 0.09" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.085, 0.152", \
            "0.122, 0.189" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.045, 0.08", \
            "0.065, 0.1" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.00125, 0.00175", \
            "0.0015, 0.002" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.001375, 0.001875", \
            "0.001625, 0.002125" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        sdf_cond : "B == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.077, 0.144", \
            "0.114, 0.16" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.03, 0.075", \
            "0.05, 0.095" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.092, 0.159", \
            "0.129, 0.175" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.04, 0.085", \
            "0.06, 0.105" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.001375, 0.001875", \
            "0.001625, 0.002125" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.0015, 0.002", \
            "0.00175, 0.00225" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.084, 0.137", \
            "0.107, 0.174" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.035, 0.075", \
            "0.055, 0.095" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.099, 0.152", \
            "0.122, 0.189" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.045, 0.085", \
            "0.065, 0.105" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.0015, 0.002125", \
            "0.001875, 0.002375" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.001625, 0.00225", \
            "0.002, 0.0025" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.084, 0.13", \
            "0.1, 0.167" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.035, 0.07", \
            "0.055, 0.09" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.099, 0.145", \
            "0.115, 0.182" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.045, 0.08", \
            "0.065, 0.1" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.0015, 0.002", \
            "0.00175, 0.00225" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.001625, 0.002125", \
            "0.001875, 0.002375" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A";
        sdf_cond : "A == 1'b1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.07, 0.137", \
            "0.107, 0.174" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.03, 0.075", \
            "0.05, 0.095" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.085, 0.152", \
            "0.122, 0.189" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.04, 0.085", \
            "0.06, 0.105" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.001625, 0.002125", \
            "0.001875, 0.002375" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.00175, 0.00225", \
            "0.002, 0.0025" \
          );
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5;
    cell_leakage_power : 50;
    leakage_power () {
      value : 40;
      when : "!A";
    }
    leakage_power () {
      value : 60;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00185;
      rise_capacitance : 0.0018;
      rise_capacitance_range (0.0017, 0.00185);
      fall_capacitance : 0.0019;
      fall_capacitance_range (0.00188, 0.00195);
      max_transition : 0.4;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.012, 0.14", \
            "0.045, 0.18" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.008, 0.21", \
            "0.06, 0.23" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.009, 0.095", \
            "0.038, 0.13" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.006, 0.15", \
            "0.05, 0.17" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.0005, 0.00075", \
            "0.00125, 0.0015" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.4");
          index_2 ("0.001, 0.05");
          values ( \
            "0.00025, 0.0005", \
            "0.001, 0.00175" \
          );
        }
      }
    }
  }
}
