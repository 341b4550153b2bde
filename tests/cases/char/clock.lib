library ("test") {
    cell ("other") {
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0500000;
        }
    }
    cell ("gates") {
        pin ("A") {
            capacitance : 0.0090000;
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0021000;
            rise_capacitance : 0.0022000;
        }
    }
}
