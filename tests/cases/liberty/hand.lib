library (hand) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (hand_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.25");
    index_2 ("0.001, 0.011, 0.031");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  cell (HAND) {
    area : 1.0;
    cell_leakage_power : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (hand_template) {
          values ( \
            "0.010, 0.020, 0.040", \
            "0.030, 0.050, 0.090", \
            "0.070, 0.110, 0.190" \
          );
        }
        cell_fall (load_first) {
          index_1 ("0.001, 0.011, 0.031");
          index_2 ("0.01, 0.05, 0.25");
          values ( \
            "0.010, 0.030, 0.070", \
            "0.020, 0.050, 0.110", \
            "0.040, 0.090, 0.190" \
          );
        }
      }
    }
  }
}
