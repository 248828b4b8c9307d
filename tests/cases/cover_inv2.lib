/* INV_2 with rough numbers; fall_transition narrows the load index */
library (cover_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.3, 2");
    index_2 ("0.002, 0.03, 0.2");
  }
  cell (TAP) {
    area : 3.4272;
  }
  cell (INV_2) {
    area : 17.136;
    pin (A) {
      direction : input;
      capacitance : 0.016;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.05, 0.1, 0.4", \
                  "0.1, 0.2, 0.5", \
                  "0.3, 0.4, 0.8");
        }
        cell_fall (delay_3x3) {
          values ("0.04, 0.08, 0.3", "0.08, 0.15, 0.4", "0.25, 0.3, 0.6");
        }
        rise_transition (delay_3x3) {
          values ("0.05, 0.2, 0.9", "0.1, 0.25, 1", "0.4, 0.5, 1.2");
        }
        fall_transition (delay_3x3) {
          index_2 ("0.004, 0.03, 0.15");
          values ("0.04, 0.1, 0.5", "0.08, 0.15, 0.6", "0.3, 0.35, 0.8");
        }
      }
    }
  }
}
