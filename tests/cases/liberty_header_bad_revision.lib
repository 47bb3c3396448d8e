/* Synthetic header whose revision has no number for the kit reader tests */
library (demo_header) {
  revision : "$Revision: draft $";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  time_unit : "10ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (DEMO_DELAY_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2, 20, 200");
    index_2 ("1, 50");
  }
  lu_table_template (DEMO_CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("2, 200");
    index_2 ("2, 200");
  }
  cell (demo_buf) {
    area : 3.5;
    cell_footprint : "buf";
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (demo_odd_buf) {
    area : 3.5;
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
