/* the when strings of !A&!B and A&B swapped */
library ("leakage_cases") {
    cell ("sky130_fd_sc_hd__nor2_1") {
        leakage_power () {
            value : 0.4;
            when : "A&B";
        }
        leakage_power () {
            value : 0.1;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.06;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.03;
            when : "!A&!B";
        }
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
        }
    }
}
