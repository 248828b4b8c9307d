library (between_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 2.0");
    index_2 ("0.01, 0.05, 0.2");
  }
  cell (INV_2) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid) {
          index_1 ("0.1, 0.5, 2.0");
          index_2 ("0.01, 0.05, 0.2");
          values ("0.05, 0.1, 0.3", "0.08, 0.14, 0.36", "0.2, 0.3, 0.6");
        }
        cell_fall (grid) {
          index_1 ("0.1, 0.5, 2.0");
          index_2 ("0.01, 0.05, 0.2");
          values ("0.055, 0.11, 0.33", "0.088, 0.154, 0.396", "0.22, 0.33, 0.66");
        }
        rise_transition (grid) {
          index_1 ("0.1, 0.5, 2.0");
          index_2 ("0.01, 0.05, 0.2");
          values ("0.045, 0.09, 0.27", "0.072, 0.126, 0.324", "0.18, 0.27, 0.54");
        }
        fall_transition (grid) {
          index_1 ("0.1, 0.5, 2.0");
          index_2 ("0.01, 0.05, 0.2");
          values ("0.04, 0.08, 0.24", "0.064, 0.112, 0.288", "0.16, 0.24, 0.48");
        }
      }
    }
  }
}
