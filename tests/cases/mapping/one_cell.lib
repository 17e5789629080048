/* A test input written for tests/mapping.test, with one cell class. Its
   inverter carries a sky130 name and made-up scalar timing values, and it
   holds no characterised figure. */
library ("quince_mapping_one_cell") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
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
}
