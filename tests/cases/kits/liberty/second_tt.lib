library ("second_tt") {
    cell ("made_up_buf") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
        }
    }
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
