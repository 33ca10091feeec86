/* sg13g2_dfrbp_1 at slow in the layout of a written library, on a 2 by 2 grid. The test sets each name between dollar signs from its own runs. */
library (dfrbp_slow) {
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
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("$slews$");
    index_2 ("$loads$");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("$slews$");
    index_2 ("$loads$");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("$slews$");
  }
  cell (sg13g2_dfrbp_1) {
    cell_leakage_power : $cell_leakage_power$;
    leakage_power () {
      value : $leakage !CLK&!D&!RESET_B&!Q&Q_N$;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : $leakage !CLK&!D&RESET_B&!Q&Q_N$;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : $leakage !CLK&!D&RESET_B&Q&!Q_N$;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : $leakage !CLK&D&!RESET_B&!Q&Q_N$;
      when : "!CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : $leakage !CLK&D&RESET_B&!Q&Q_N$;
      when : "!CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : $leakage !CLK&D&RESET_B&Q&!Q_N$;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : $leakage CLK&!D&!RESET_B&!Q&Q_N$;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : $leakage CLK&!D&RESET_B&!Q&Q_N$;
      when : "CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : $leakage CLK&!D&RESET_B&Q&!Q_N$;
      when : "CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : $leakage CLK&D&!RESET_B&!Q&Q_N$;
      when : "CLK&D&!RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : $leakage CLK&D&RESET_B&!Q&Q_N$;
      when : "CLK&D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : $leakage CLK&D&RESET_B&Q&!Q_N$;
      when : "CLK&D&RESET_B&Q&!Q_N";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : $CLK capacitance$;
      rise_capacitance : $CLK rise_capacitance$;
      rise_capacitance_range ($CLK rise_capacitance_range$);
      fall_capacitance : $CLK fall_capacitance$;
      fall_capacitance_range ($CLK fall_capacitance_range$);
      internal_power () {
        rise_power (energy_2) {
          index_1 ("$slews$");
          values ("$CLK rise_power$");
        }
        fall_power (energy_2) {
          index_1 ("$slews$");
          values ("$CLK fall_power$");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : $D capacitance$;
      rise_capacitance : $D rise_capacitance$;
      rise_capacitance_range ($D rise_capacitance_range$);
      fall_capacitance : $D fall_capacitance$;
      fall_capacitance_range ($D fall_capacitance_range$);
    }
    pin (RESET_B) {
      direction : input;
      capacitance : $RESET_B capacitance$;
      rise_capacitance : $RESET_B rise_capacitance$;
      rise_capacitance_range ($RESET_B rise_capacitance_range$);
      fall_capacitance : $RESET_B fall_capacitance$;
      fall_capacitance_range ($RESET_B fall_capacitance_range$);
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : $max_capacitance$;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q CLK cell_rise$);
        }
        rise_transition (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q CLK rise_transition$);
        }
        cell_fall (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q CLK cell_fall$);
        }
        fall_transition (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q CLK fall_transition$);
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q RESET_B cell_fall$);
        }
        fall_transition (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q RESET_B fall_transition$);
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q CLK rise_power$);
        }
        fall_power (energy_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q CLK fall_power$);
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q RESET_B fall_power$);
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : $max_capacitance$;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q_N CLK cell_rise$);
        }
        rise_transition (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q_N CLK rise_transition$);
        }
        cell_fall (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q_N CLK cell_fall$);
        }
        fall_transition (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q_N CLK fall_transition$);
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q_N RESET_B cell_rise$);
        }
        rise_transition (delay_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q_N RESET_B rise_transition$);
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q_N CLK rise_power$);
        }
        fall_power (energy_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q_N CLK fall_power$);
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (energy_2x2) {
          index_1 ("$slews$");
          index_2 ("$loads$");
          values ($Q_N RESET_B rise_power$);
        }
      }
    }
  }
}
