/* A made-up cell with hidden energy on input A, printed as the kit prints it. */
library ("hidden_shipped") {
    cell ("sky130_fd_sc_hd__hidden_1") {
        area : 5.0000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230505800, 1.5000000000");
                    values("0.0160000000, 0.0170000000, 0.0180000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230505800, 1.5000000000");
                    values("-0.0150000000, -0.0160000000, -0.0170000000");
                }
            }
        }
        pin ("B") {
            capacitance : 0.0030000000;
            direction : "input";
        }
    }
}
