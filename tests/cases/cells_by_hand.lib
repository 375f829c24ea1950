library (by_hand) {
    /*
    cell (commented_out) {
    }
    */
    cell (unquoted_inverter) {
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "A'";
            comment : "a brace } in a string";
        }
        /* a brace } in a comment */
    }
    cell ("no_function") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
