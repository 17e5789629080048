library ("arcs") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("made_up_mux2") {
        area : 10;
        pg_pin ("VDD") {
            pg_type : "primary_power";
        }
        pin ("A0") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("A1") {
            direction : "input";
        }
        pin ("S") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A0&!S) | (A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise (scalar) {
                    values ("not a number");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A0&!A1";
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A0&A1";
            }
            internal_power () {
                related_pin : "S";
                when : "A0&A1";
            }
        }
    }
    cell ("made_up_xor2") {
        pin (A, B) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
            }
        }
    }
    cell ("made_up_ebufn") {
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                when : "A";
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("made_up_no_direction") {
        pin ("A") {
            capacitance : 0.002;
        }
    }
    cell ("made_up_sideways") {
        pin ("A") {
            direction : "sideways";
        }
    }
    cell ("made_up_no_related") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("made_up_bad_sense") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative";
            }
        }
    }
    cell ("made_up_empty_type") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : "";
            }
        }
    }
    cell ("made_up_twice") {
        pin ("A") {
            direction : "input";
        }
        pin ("A") {
            direction : "output";
        }
    }
    cell ("made_up_bus") {
        bus ("D") {
            pin ("D[0]") {
                direction : "input";
            }
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("made_up_no_pins") {
        area : 1;
    }
}
