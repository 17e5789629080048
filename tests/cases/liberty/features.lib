/* block comment before the library
   over two lines with a "quote" and a { brace */
library ("features") {
    define(sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";   // trailing comment
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    sim_opt : "runlvl=5 // not a comment";
    bus_naming_style : "%s[%d]";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 30;
    slew_lower_threshold_pct_fall : 30;
    slew_upper_threshold_pct_rise : 70;
    slew_upper_threshold_pct_fall : 70
    slew_derate_from_library : 0.5;
    nom_process : 1.0;
    nom_temperature : -10.0;
    nom_voltage : 1.75;
    voltage_map(VPWR, 1.75);
    voltage_map("VGND", 0.0);
    default_operating_conditions : corner_a;
    operating_conditions (corner_a) {
        process : 1;
        temperature : -10;
        voltage : 1.75;
    }
    lu_table_template (grid_2x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.5, 1.5");
        index_2 ("0.25, 0.5, 0.75");
    }
    cell ("made_up_inv") {
        area : 2.5;
        pin (A) {
            direction : input;
            capacitance : 0.125;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise (grid_2x3) {
                    values ("1.0, 2.0, 3.0", \
                            "4.0, 5.0, 6.0");
                }
                cell_fall (grid_2x3) {
                    index_1 ("0.5, 2.5");
                    index_2 ("0.25, 0.5, 1.0");
                    values ("1.5, 2.5, \
3.5", "4.5, 5.5, 6.5");
                }
            }
        }
    }
}
