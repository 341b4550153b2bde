library ("test") {
    cell ("gates") {
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0030000;
        }
    }
}
