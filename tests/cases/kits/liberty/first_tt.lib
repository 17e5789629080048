library ("first_tt") {
    cell ("made_up_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
        }
    }
}
