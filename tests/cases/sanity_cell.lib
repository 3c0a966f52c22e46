/* One cell for the Liberty sanity gates (tests/test_gates.py): the values in braces
   are filled in by the test, each just inside or just past a limit. */
library (gates_sanity) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t_delay) {
    variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4"); index_2 ("0.5, 1.0");
  }
  power_lut_template (t_power) {
    variable_1 : input_transition_time; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4"); index_2 ("0.5, 1.0");
  }
  cell (gate_buf) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
      max_transition : 0.4;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : {mc};
      max_transition : {mt};
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (t_delay) {
          values ("{d00}, {d01}", \
                  "0.3, 0.4");
        }
        rise_transition (t_delay) {
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
        cell_fall (t_delay) {
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
        fall_transition (t_delay) {
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (t_power) {
          values ("{p00}, 0.02", \
                  "0.03, 0.04");
        }
        fall_power (t_power) {
          values ("0.01, 0.02", \
                  "0.03, 0.04");
        }
      }
    }
  }
}
