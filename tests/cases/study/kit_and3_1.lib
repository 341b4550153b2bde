/* The kit's and3_1 as our characteriser writes it, cut to its A arcs around
   the study's point: 0.15 ns rising and 0.17 ns falling at 50 ps and 5 fF at
   either corner. */
library ("kit_and3__test") {
    cell ("sky130_fd_sc_hd__and3_1") {
        area : 6.2560;
        pin ("X") {
            direction : "output";
            function : "(A&B&C)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("kolm_delay") {
                    index_1("0.0100000, 0.0900000");
                    index_2("0.0010000, 0.0090000");
                    values("0.1300000, 0.1500000", \
                        "0.1500000, 0.1700000");
                }
                cell_fall ("kolm_delay") {
                    index_1("0.0100000, 0.0900000");
                    index_2("0.0010000, 0.0090000");
                    values("0.1500000, 0.1700000", \
                        "0.1700000, 0.1900000");
                }
            }
        }
    }
}
