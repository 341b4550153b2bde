/* Pin capacitances for the chain bench tests, in the Liberty's form */
library (chain_test) {
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("CLK") {
            capacitance : 0.0017600000;
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0017100000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.3;
        }
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        pin ("D") {
            capacitance : 0.0017740000;
            direction : "input";
        }
        pin ("GATE") {
            capacitance : 0.0017510000;
            direction : "input";
        }
    }
    cell ("kolm__and3_domino_footless_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0010000;
            rise_capacitance : 0.0011000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0010000;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0010000;
        }
        pin ("X") {
            direction : "output";
        }
    }
}
