/* Output functions that mix operators without parentheses, read by OpenSTA in tests/test_arcs.py */
library (precedence) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    cell (mixed) {
        area : 1;
        pin (A) { direction : input; capacitance : 0.001; }
        pin (B) { direction : input; capacitance : 0.001; }
        pin (C) { direction : input; capacitance : 0.001; }
        pin (X) { direction : output; function : "A^B&C"; }
        pin (Y) { direction : output; function : "A^B C"; }
        pin (Z) { direction : output; function : "A|B^C&A'"; }
        pin (W) { direction : output; function : "!A B+C"; }
        pin (V) { direction : output; function : "A B^C*A+B"; }
    }
}
