library (dimpl_case_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (dimpl_case_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : dimpl_case_typ_1p20V_25C;
  lu_table_template (CONSTRAINT_3x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.03, 0.3, 1.2");
    index_2 ("0.025, 0.25, 0.9, 1.5");
  }
  power_lut_template (POWER_3x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1");
    index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
  }
  lu_table_template (TIMING_DELAY_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1");
    index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
  }
  lu_table_template (mpw_CONSTRAINT_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.04, 0.4, 1.6");
  }
  power_lut_template (passive_POWER_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2, 1");
  }
  cell (dimpl_latdice_1) {
    /* Each entry is its table's base plus 0.01 per index_1 step and 0.001 per index_2 step, and
       no two tables share a base, so an entry read from the wrong table, row or column is seen. */
    area : 99.792;
    cell_leakage_power : 512.5;
    leakage_power () {
      value : 501.1;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 523.9;
      when : "D&GATE&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.08;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x5) {
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
          values ( \
            "0.111, 0.112, 0.113, 0.114, 0.115", \
            "0.121, 0.122, 0.123, 0.124, 0.125", \
            "0.131, 0.132, 0.133, 0.134, 0.135" \
          );
        }
        rise_transition (TIMING_DELAY_3x5) {
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
          values ( \
            "0.161, 0.162, 0.163, 0.164, 0.165", \
            "0.171, 0.172, 0.173, 0.174, 0.175", \
            "0.181, 0.182, 0.183, 0.184, 0.185" \
          );
        }
        cell_fall (TIMING_DELAY_3x5) {
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
          values ( \
            "0.211, 0.212, 0.213, 0.214, 0.215", \
            "0.221, 0.222, 0.223, 0.224, 0.225", \
            "0.231, 0.232, 0.233, 0.234, 0.235" \
          );
        }
        fall_transition (TIMING_DELAY_3x5) {
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
          values ( \
            "0.261, 0.262, 0.263, 0.264, 0.265", \
            "0.271, 0.272, 0.273, 0.274, 0.275", \
            "0.281, 0.282, 0.283, 0.284, 0.285" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x5) {
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
          values ( \
            "0.311, 0.312, 0.313, 0.314, 0.315", \
            "0.321, 0.322, 0.323, 0.324, 0.325", \
            "0.331, 0.332, 0.333, 0.334, 0.335" \
          );
        }
        rise_transition (TIMING_DELAY_3x5) {
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
          values ( \
            "0.361, 0.362, 0.363, 0.364, 0.365", \
            "0.371, 0.372, 0.373, 0.374, 0.375", \
            "0.381, 0.382, 0.383, 0.384, 0.385" \
          );
        }
        cell_fall (TIMING_DELAY_3x5) {
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
          values ( \
            "0.411, 0.412, 0.413, 0.414, 0.415", \
            "0.421, 0.422, 0.423, 0.424, 0.425", \
            "0.431, 0.432, 0.433, 0.434, 0.435" \
          );
        }
        fall_transition (TIMING_DELAY_3x5) {
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
          values ( \
            "0.461, 0.462, 0.463, 0.464, 0.465", \
            "0.471, 0.472, 0.473, 0.474, 0.475", \
            "0.481, 0.482, 0.483, 0.484, 0.485" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_3x5) {
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
          values ( \
            "1.111, 1.112, 1.113, 1.114, 1.115", \
            "1.121, 1.122, 1.123, 1.124, 1.125", \
            "1.131, 1.132, 1.133, 1.134, 1.135" \
          );
        }
        fall_power (POWER_3x5) {
          index_1 ("0.02, 0.2, 1");
          index_2 ("0.001, 0.006, 0.0125, 0.03, 0.08");
          values ( \
            "1.211, 1.212, 1.213, 1.214, 1.215", \
            "1.221, 1.222, 1.223, 1.224, 1.225", \
            "1.231, 1.232, 1.233, 1.234, 1.235" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00311;
      rise_capacitance : 0.00312;
      fall_capacitance : 0.00313;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x4) {
          index_1 ("0.03, 0.3, 1.2");
          index_2 ("0.025, 0.25, 0.9, 1.5");
          values ( \
            "-0.489, -0.488, -0.487, -0.486", \
            "-0.479, -0.478, -0.477, -0.476", \
            "-0.469, -0.468, -0.467, -0.466" \
          );
        }
        fall_constraint (CONSTRAINT_3x4) {
          index_1 ("0.03, 0.3, 1.2");
          index_2 ("0.025, 0.25, 0.9, 1.5");
          values ( \
            "0.561, 0.562, 0.563, 0.564", \
            "0.571, 0.572, 0.573, 0.574", \
            "0.581, 0.582, 0.583, 0.584" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x4) {
          index_1 ("0.03, 0.3, 1.2");
          index_2 ("0.025, 0.25, 0.9, 1.5");
          values ( \
            "0.611, 0.612, 0.613, 0.614", \
            "0.621, 0.622, 0.623, 0.624", \
            "0.631, 0.632, 0.633, 0.634" \
          );
        }
        fall_constraint (CONSTRAINT_3x4) {
          index_1 ("0.03, 0.3, 1.2");
          index_2 ("0.025, 0.25, 0.9, 1.5");
          values ( \
            "0.661, 0.662, 0.663, 0.664", \
            "0.671, 0.672, 0.673, 0.674", \
            "0.681, 0.682, 0.683, 0.684" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.00321;
      rise_capacitance : 0.00322;
      fall_capacitance : 0.00323;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.04, 0.4, 1.6");
          values ( \
            "0.71, 0.72, 0.73" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_3) {
          index_1 ("0.02, 0.2, 1");
          values ( \
            "1.31, 1.32, 1.33" \
          );
        }
        fall_power (passive_POWER_3) {
          index_1 ("0.02, 0.2, 1");
          values ( \
            "1.41, 1.42, 1.43" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
