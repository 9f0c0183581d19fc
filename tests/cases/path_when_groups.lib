/*
 * Two timing groups for each pin of xor2_1, with constant tables far apart so that
 * a path's delay shows which group OpenSTA took.
 */
library (path_when_groups) {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template (constant) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.2");
  }
  cell ("sky130_fd_sc_hd__xor2_1") {
    area : 1;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("X") {
      direction : output;
      function : "(A&!B) | (!A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (constant) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (constant) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (constant) {
          values ("0.12, 0.12", "0.12, 0.12");
        }
        fall_transition (constant) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (constant) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (constant) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (constant) {
          values ("0.33, 0.33", "0.33, 0.33");
        }
        fall_transition (constant) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise (constant) {
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (constant) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (constant) {
          values ("0.12, 0.12", "0.12, 0.12");
        }
        fall_transition (constant) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (constant) {
          values ("0.3, 0.3", "0.3, 0.3");
        }
        rise_transition (constant) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
        cell_fall (constant) {
          values ("0.33, 0.33", "0.33, 0.33");
        }
        fall_transition (constant) {
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
    }
  }
}
