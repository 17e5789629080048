library ("garbled") {
    time_unit : "1ns";
    voltage_unit : "1V";
    cell ("made_up_inv") {
        area : 2.5
        pin (A) {
            direction : input capacitance : 0.125;
        }
    }
}
