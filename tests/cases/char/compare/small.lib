/* Two cells in the form of scripts/char/liberty.tcl, on a 2 x 2 grid */
library ("compare_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    voltage_map ("VPWR", 1.8);
    lu_table_template ("kolm_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000, 0.1500000");
        index_2("0.0010000, 0.0100000");
    }
    lu_table_template ("kolm_constraint") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1("0.0100000, 0.1500000");
        index_2("0.0100000, 0.1500000");
    }
    power_lut_template ("kolm_power") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.0100000, 0.1500000");
        index_2("0.0010000, 0.0100000");
    }
    power_lut_template ("kolm_input_power") {
        variable_1 : input_transition_time;
        index_1("0.0100000, 0.1500000");
    }
    cell ("gate") {
        area : 10.0000;
        dont_use : true;
        cell_leakage_power : 0.0200000;
        leakage_power () {
            when : "!A&CLK";
            value : 0.0300000;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0010000;
            rise_capacitance : 0.0011000;
            fall_capacitance : 0.0009000;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("kolm_constraint") {
                    index_1("0.0100000, 0.1500000");
                    index_2("0.0100000, 0.1500000");
                    values("-0.0900000, -0.1100000", \
                        "-0.1300000, -0.1500000");
                }
            }
            internal_power () {
                rise_power ("kolm_input_power") {
                    index_1("0.0100000, 0.1500000");
                    values("0.0000400, -0.0000700");
                }
                fall_power ("kolm_input_power") {
                    index_1("0.0100000, 0.1500000");
                    values("0.0010000, 0.0012000");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0020000;
            clock : "true";
        }
        pin ("X") {
            direction : "output";
            function : "(CLK&A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kolm_delay") {
                    index_1("0.0100000, 0.1500000");
                    index_2("0.0010000, 0.0100000");
                    values("0.0500000, 0.0800000", \
                        "0.2000000, 0.5000000");
                }
                rise_transition ("kolm_delay") {
                    index_1("0.0100000, 0.1500000");
                    index_2("0.0010000, 0.0100000");
                    values("0.0300000, 0.0700000", \
                        "0.1000000, 0.3000000");
                }
                cell_fall ("kolm_delay") {
                    index_1("0.0100000, 0.1500000");
                    index_2("0.0010000, 0.0100000");
                    values("0.0600000, 0.0900000", \
                        "0.2500000, 0.6000000");
                }
                fall_transition ("kolm_delay") {
                    index_1("0.0100000, 0.1500000");
                    index_2("0.0010000, 0.0100000");
                    values("0.0350000, 0.0750000", \
                        "0.1200000, 0.4000000");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("kolm_power") {
                    index_1("0.0100000, 0.1500000");
                    index_2("0.0010000, 0.0100000");
                    values("0.0100000, 0.0120000", \
                        "0.0150000, 0.0200000");
                }
                fall_power ("kolm_power") {
                    index_1("0.0100000, 0.1500000");
                    index_2("0.0010000, 0.0100000");
                    values("0.0040000, 0.0010000", \
                        "-0.0002000, -0.0050000");
                }
            }
        }
    }
    cell ("buffer") {
        area : 5.0000;
        cell_leakage_power : 0.0100000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0015000;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational_rise";
                cell_rise ("kolm_delay") {
                    index_1("0.0100000, 0.1500000");
                    index_2("0.0010000, 0.0100000");
                    values("0.0400000, 0.0700000", \
                        "0.1800000, 0.4500000");
                }
            }
        }
    }
}
