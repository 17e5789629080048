/* A test input written for tests/mapping.test. Its cells carry sky130 names
   and made-up scalar timing values, and it holds no characterised figure. */
library ("quince_mapping_test") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pin ("A") {
      direction : "input";
      capacitance : 0.0024;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_rise (scalar) { values ("0.060"); }
        cell_fall (scalar) { values ("0.035"); }
        rise_transition (scalar) { values ("0.080"); }
        fall_transition (scalar) { values ("0.040"); }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    pin ("A") {
      direction : "input";
      capacitance : 0.0024;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0024;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_rise (scalar) { values ("0.070"); }
        cell_fall (scalar) { values ("0.050"); }
        rise_transition (scalar) { values ("0.090"); }
        fall_transition (scalar) { values ("0.060"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        cell_rise (scalar) { values ("0.065"); }
        cell_fall (scalar) { values ("0.055"); }
        rise_transition (scalar) { values ("0.085"); }
        fall_transition (scalar) { values ("0.065"); }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_8") {
    area : 15.0144;
    pin ("A") {
      direction : "input";
      capacitance : 0.0073;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise (scalar) { values ("0.120"); }
        cell_fall (scalar) { values ("0.130"); }
        rise_transition (scalar) { values ("0.030"); }
        fall_transition (scalar) { values ("0.025"); }
      }
    }
  }
}
