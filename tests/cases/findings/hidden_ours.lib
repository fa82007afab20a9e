/* Our side of hidden_shipped.lib: one hidden group per state of B, on an index with one more point. */
library ("hidden_ours") {
    cell ("sky130_fd_sc_hd__hidden_1") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
            internal_power () {
                when : "B";
                rise_power ("hidden_4") {
                    index_1("0.01, 0.0230506, 0.2, 1.5");
                    values("-0.010, -0.011, -0.012, -0.013");
                }
                fall_power ("hidden_4") {
                    index_1("0.01, 0.0230506, 0.2, 1.5");
                    values("0.012, 0.013, 0.014, 0.015");
                }
            }
            internal_power () {
                when : "!B";
                rise_power ("hidden_4") {
                    index_1("0.01, 0.0230506, 0.2, 1.5");
                    values("-0.020, -0.021, -0.022, -0.023");
                }
                fall_power ("hidden_4") {
                    index_1("0.01, 0.0230506, 0.2, 1.5");
                    values("0.022, 0.023, 0.024, 0.025");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0029;
        }
    }
}
